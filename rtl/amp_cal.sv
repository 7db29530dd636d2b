// Amplitude calibration: core current, fallback level, tail code and stress check.
module amp_cal #(
  parameter logic [6:0] STRESS_LEVEL = 7'd97,
  parameter int         MARGIN       = 1      // fine steps above the fallback level
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       init,       // step 1 settings
  input  logic       clear,
  input  logic       start,      // whole calibration
  input  logic       check,      // stress check at the final band
  output logic       decide,
  output logic [6:0] level,
  input  logic       decided,
  input  logic       over,
  output logic [2:0] cur,
  output logic [2:0] tail,
  output logic       fallback,
  output logic [6:0] fallback_level,
  output logic       done,
  output logic       moved,      // cur was lowered, so the band must be stepped again
  output logic       cal_fail
);

  localparam int RETRIES = 7;

  typedef enum logic [2:0] {IDLE, CURRENT, FALLBACK, TAIL, PICK, STRESS} state_t;

  state_t     state;
  logic       busy;
  logic [2:0] bit_index, retries;
  logic [7:0] pass;
  logic [7:0] test_level;
  logic [3:0] middle;

  // MIDDLE OF THE LONGEST PASSING RUN
  function automatic logic [3:0] longest_middle(input logic [7:0] codes);
    logic [3:0] best_start, best_length, run_start, run_length;
    best_start  = '0;
    best_length = '0;
    run_start   = '0;
    run_length  = '0;
    for (int code = 0; code < 8; code++) begin
      if (codes[code]) begin
        if (run_length == 0) run_start = 4'(code);
        run_length = run_length + 4'd1;
        if (run_length > best_length) begin
          best_length = run_length;
          best_start  = run_start;
        end
      end else begin
        run_length = '0;
      end
    end
    return best_start + ((best_length - 4'd1) >> 1);
  endfunction

  assign middle     = longest_middle(pass);
  assign test_level = {1'b0, fallback_level} + 8'(MARGIN);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      busy           <= 1'b0;
      bit_index      <= '0;
      retries        <= '0;
      pass           <= '0;
      decide         <= 1'b0;
      level          <= '0;
      cur            <= '0;
      tail           <= 3'd4;
      fallback       <= 1'b1;
      fallback_level <= '0;
      done           <= 1'b0;
      moved          <= 1'b0;
      cal_fail       <= 1'b0;
    end else begin
      decide <= 1'b0;
      done   <= 1'b0;
      if (init) begin
        state    <= IDLE;
        busy     <= 1'b0;
        cur      <= '0;
        tail     <= 3'd4;
        fallback <= 1'b1;
        retries  <= '0;
        moved    <= 1'b0;
        cal_fail <= 1'b0;
      end else if (clear) begin
        state <= IDLE;
        busy  <= 1'b0;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              cur      <= '0;
              tail     <= 3'd4;
              fallback <= 1'b0;
              retries  <= '0;
              moved    <= 1'b0;
              cal_fail <= 1'b0;
              state    <= CURRENT;
            end else if (check) begin
              moved <= 1'b0;
              state <= STRESS;
            end

          // CORE CURRENT, tail code 4, raised while under the stress level
          CURRENT:
            if (!busy) begin
              level  <= STRESS_LEVEL;
              decide <= 1'b1;
              busy   <= 1'b1;
            end else if (decided) begin
              busy <= 1'b0;
              if (over || cur == 3'd7) begin
                if (over && cur != 3'd0) cur <= cur - 3'd1;
                fallback       <= 1'b1;
                fallback_level <= '0;
                bit_index      <= 3'd6;
                state          <= FALLBACK;
              end else begin
                cur <= cur + 3'd1;
              end
            end

          // FALLBACK LEVEL, binary search of the DAC
          FALLBACK:
            if (!busy) begin
              level  <= fallback_level | (7'd1 << bit_index);
              decide <= 1'b1;
              busy   <= 1'b1;
            end else if (decided) begin
              busy <= 1'b0;
              if (over) fallback_level <= level;
              if (bit_index == 3'd0) begin
                fallback <= 1'b0;
                tail     <= 3'd0;
                pass     <= '0;
                state    <= TAIL;
              end else begin
                bit_index <= bit_index - 3'd1;
              end
            end

          // TAIL CODES 0 TO 7 one margin above the fallback level
          TAIL:
            if (test_level > 8'd127) begin
              // No level is left above fallback, so every code fails.
              pass  <= '0;
              state <= PICK;
            end else if (!busy) begin
              level  <= test_level[6:0];
              decide <= 1'b1;
              busy   <= 1'b1;
            end else if (decided) begin
              busy       <= 1'b0;
              pass[tail] <= over;
              if (tail == 3'd7) state <= PICK;
              else              tail  <= tail + 3'd1;
            end

          PICK: begin
            if (pass == 8'd0) begin
              fallback <= 1'b1;
              tail     <= 3'd4;
              cal_fail <= 1'b1;
            end else begin
              fallback <= 1'b0;
              tail     <= middle[2:0];
              cal_fail <= 1'b0;
            end
            state <= STRESS;
          end

          // STRESS CHECK of the chosen mode
          STRESS:
            if (!busy) begin
              level  <= STRESS_LEVEL;
              decide <= 1'b1;
              busy   <= 1'b1;
            end else if (decided) begin
              busy <= 1'b0;
              if (over && cur != 3'd0 && retries != 3'(RETRIES)) begin
                cur            <= cur - 3'd1;
                retries        <= retries + 3'd1;
                moved          <= 1'b1;
                fallback       <= 1'b1;
                fallback_level <= '0;
                bit_index      <= 3'd6;
                state          <= FALLBACK;
              end else begin
                // A trip with no code left to lower ends the calibration as failed.
                if (over) cal_fail <= 1'b1;
                done  <= 1'b1;
                state <= IDLE;
              end
            end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
