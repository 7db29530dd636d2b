// Amplitude calibration and the top-level checks that guard it at start-up, and the top-level flag in lock.
module amp_cal #(
  parameter logic [6:0] STRESS_LEVEL = 7'd97,
  parameter int         MARGIN       = 1      // fine steps above the fallback level
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       init,       // step 1 settings
  input  logic       clear,
  input  logic       start,      // whole calibration
  input  logic       check,      // top level at the final band
  input  logic       watch,      // in lock: strobe the top level, flag a trip, change no code
  input  logic       cur_override,
  input  logic [2:0] cur_value,
  input  logic       tail_override,
  input  logic [2:0] tail_value,
  input  logic       force_fallback,
  output logic       decide,
  output logic [6:0] level,
  input  logic       decided,
  input  logic       over,
  output logic [2:0] cur,
  output logic [2:0] tail,
  output logic       fallback,
  output logic [6:0] fallback_level,
  output logic       done,
  output logic       cal_fail,
  output logic       fault,
  output logic       amp_high    // a top-level trip in lock, until the next calibration
);

  localparam int RETRIES      = 7;
  localparam int WATCH_CYCLES = 1024;

  typedef enum logic [3:0] {IDLE, VERIFY_LOW, VERIFY_TOP, CURRENT, FALLBACK, TAIL, PICK, STRESS, CHECK, WATCH}
    state_t;

  state_t     state;
  logic       busy;
  logic [2:0] ceiling;
  logic [2:0] bit_index, retries;
  logic [7:0] pass;
  logic [7:0] test_level;
  logic [3:0] middle;
  logic [6:0] found_level;
  logic [9:0] watch_timer;

  // MIDDLE OF THE LONGEST PASSING RUN
  // Every window of passing codes is tested at once, longest first, and the first window of the longest length
  // is the first longest run. A run-length count over the codes would be a chain of eight adders, 17 ns deep at the
  // slow corner.
  function automatic logic [3:0] longest_middle(input logic [7:0] codes);
    logic [3:0] choice;
    logic       found;
    choice = 4'd7;
    found  = 1'b0;
    for (int length = 8; length >= 1; length--)
      for (int start = 0; start + length <= 8; start++)
        if (!found && ((codes >> start) & (8'hff >> (8 - length))) == (8'hff >> (8 - length))) begin
          choice = 4'(start + (length - 1) / 2);
          found  = 1'b1;
        end
    return choice;
  endfunction

  assign middle      = longest_middle(pass);
  assign test_level  = {1'b0, fallback_level} + 8'(MARGIN);
  assign found_level = over ? level : fallback_level;
  assign ceiling     = cur_override ? cur_value : 3'd7;

  // FAULT: cur 0 in fallback, the outputs kept off until run is cleared
  task automatic enter_fault();
    cur      <= '0;
    tail     <= 3'd4;
    fallback <= 1'b1;
    cal_fail <= 1'b1;
    fault    <= 1'b1;
    done     <= 1'b1;
    state    <= IDLE;
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      busy           <= 1'b0;
      bit_index      <= '0;
      retries        <= '0;
      pass           <= '0;
      watch_timer    <= '0;
      decide         <= 1'b0;
      level          <= '0;
      cur            <= '0;
      tail           <= 3'd4;
      fallback       <= 1'b1;
      fallback_level <= '0;
      done           <= 1'b0;
      cal_fail       <= 1'b0;
      fault          <= 1'b0;
      amp_high       <= 1'b0;
    end else begin
      decide <= 1'b0;
      done   <= 1'b0;

      // One strobe of the top level every 1024 cycles in lock.
      if (watch && !init && !clear) watch_timer <= watch_timer + 10'd1;
      else                          watch_timer <= '0;

      if (init) begin
        state    <= IDLE;
        busy     <= 1'b0;
        cur      <= '0;
        tail     <= 3'd4;
        fallback <= 1'b1;
        retries  <= '0;
        cal_fail <= 1'b0;
        fault    <= 1'b0;
        amp_high <= 1'b0;
      end else if (clear) begin
        state <= IDLE;
        busy  <= 1'b0;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              cur      <= '0;
              tail     <= 3'd4;
              fallback <= 1'b1;
              retries  <= '0;
              cal_fail <= 1'b0;
              fault    <= 1'b0;
              amp_high <= 1'b0;
              state    <= VERIFY_LOW;
            end else if (check) begin
              state <= CHECK;
            end else if (watch && !fault && watch_timer == 10'(WATCH_CYCLES - 1)) begin
              state <= WATCH;
            end

          // COMPARATOR CHECK in fallback at the lowest cur: level 0 must trip and the top level must not
          VERIFY_LOW:
            if (!busy) begin
              level  <= '0;
              decide <= 1'b1;
              busy   <= 1'b1;
            end else if (decided) begin
              busy <= 1'b0;
              if (over) begin
                state <= VERIFY_TOP;
              end else begin
                enter_fault();
              end
            end

          VERIFY_TOP:
            if (!busy) begin
              level  <= STRESS_LEVEL;
              decide <= 1'b1;
              busy   <= 1'b1;
            end else if (decided) begin
              busy <= 1'b0;
              if (over) begin
                enter_fault();
              end else begin
                fallback <= 1'b0;
                state    <= CURRENT;
              end
            end

          // CORE CURRENT at tail code 4, the last code under the top level
          // An override code is the ceiling of this walk, so that it is never applied over the top level.
          CURRENT:
            if (!busy) begin
              level  <= STRESS_LEVEL;
              decide <= 1'b1;
              busy   <= 1'b1;
            end else if (decided) begin
              busy <= 1'b0;
              if (over || cur == ceiling) begin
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
              busy           <= 1'b0;
              fallback_level <= found_level;
              if (bit_index != 3'd0) begin
                bit_index <= bit_index - 3'd1;
              end else if (found_level == '0) begin
                // Level 0 tripped at cur 0, so a fallback level of 0 here is a comparator fault.
                enter_fault();
              end else begin
                fallback <= 1'b0;
                tail     <= 3'd0;
                pass     <= '0;
                state    <= TAIL;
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

          // MODE AND TAIL CODE, overrides replacing the choice
          PICK: begin
            tail     <= tail_override ? tail_value : (pass == 8'd0) ? 3'd4 : middle[2:0];
            fallback <= force_fallback || (!tail_override && pass == 8'd0);
            cal_fail <= !force_fallback && !tail_override && pass == 8'd0;
            state    <= STRESS;
          end

          // STRESS CHECK of the chosen mode, repeating the fallback level and tail code steps on a trip
          STRESS:
            if (!busy) begin
              level  <= STRESS_LEVEL;
              decide <= 1'b1;
              busy   <= 1'b1;
            end else if (decided) begin
              busy <= 1'b0;
              if (!over) begin
                done  <= 1'b1;
                state <= IDLE;
              end else if (cur == 3'd0 || retries == 3'(RETRIES)) begin
                enter_fault();
              end else begin
                cur            <= cur - 3'd1;
                retries        <= retries + 3'd1;
                fallback       <= 1'b1;
                fallback_level <= '0;
                bit_index      <= 3'd6;
                state          <= FALLBACK;
              end
            end

          // TOP LEVEL AT THE FINAL BAND, where a trip lowers cur by one code and tests again, or in lock
          // In lock a trip only sets amp_high, because a one-code cur step in the running loop moves the outputs'
          // phase by hundreds of ps and can break lock.
          CHECK, WATCH:
            if (!busy) begin
              level  <= STRESS_LEVEL;
              decide <= 1'b1;
              busy   <= 1'b1;
            end else if (decided) begin
              busy <= 1'b0;
              if (state == WATCH) begin
                if (over) amp_high <= 1'b1;
                state <= IDLE;
              end else if (over && cur == 3'd0) begin
                enter_fault();
              end else if (over) begin
                cur <= cur - 3'd1;
              end else begin
                done  <= 1'b1;
                state <= IDLE;
              end
            end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
