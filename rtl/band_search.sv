// Band search by frequency count, binary in fallback, then a re-step and the long counts in the chosen mode.
module band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        init,        // step 1 band
  input  logic        clear,
  input  logic        start_coarse,
  input  logic        start_fine,    // re-step
  input  logic        start_long,    // long counts of the band and a neighbour
  input  logic        band_override,
  input  logic [4:0]  band_value,
  output logic        count_start,
  output logic        count_long,
  input  logic        count_done,
  input  logic [15:0] count,
  output logic [4:0]  band,
  output logic        done
);

  localparam int SETTLE      = 16;
  localparam int RESTEPS     = 4;
  localparam int TARGET      = 256;
  localparam int TARGET_LONG = 2048;

  typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, COARSE, RESTEP, PAIR_FIRST, PAIR_SECOND} state_t;

  state_t       state, next_use;   // next_use: the step that reads the count
  logic [4:0]   timer;
  logic [2:0]   bit_index, steps;
  logic         direction_up, first_step;
  logic [4:0]   result, first_band;
  logic signed [16:0] error, error_long;
  logic [15:0]  first_magnitude, magnitude;

  assign error      = $signed({1'b0, count}) - $signed(17'(TARGET));
  assign error_long = $signed({1'b0, count}) - $signed(17'(TARGET_LONG));
  assign magnitude  = error_long[16] ? 16'(-error_long) : error_long[15:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= IDLE;
      next_use        <= IDLE;
      timer           <= '0;
      bit_index       <= '0;
      steps           <= '0;
      direction_up    <= 1'b0;
      first_step      <= 1'b0;
      result          <= '0;
      first_band      <= '0;
      first_magnitude <= '0;
      band            <= 5'd16;
      count_start     <= 1'b0;
      count_long      <= 1'b0;
      done            <= 1'b0;
    end else begin
      count_start <= 1'b0;
      done        <= 1'b0;
      if (init) begin
        state <= IDLE;
        band  <= 5'd16;
      end else if (clear) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE:
            if (band_override && (start_coarse || start_fine || start_long)) begin
              band <= band_value;
              done <= 1'b1;
            end else if (start_coarse) begin
              result     <= '0;
              bit_index  <= 3'd4;
              band       <= 5'd16;
              count_long <= 1'b0;
              next_use   <= COARSE;
              timer      <= '0;
              state      <= SETTLING;
            end else if (start_fine) begin
              steps      <= '0;
              first_step <= 1'b1;
              count_long <= 1'b0;
              next_use   <= RESTEP;
              timer      <= '0;
              state      <= SETTLING;
            end else if (start_long) begin
              count_long <= 1'b1;
              next_use   <= PAIR_FIRST;
              timer      <= '0;
              state      <= SETTLING;
            end

          SETTLING:
            if (timer == 5'(SETTLE - 1)) begin
              count_start <= 1'b1;
              state       <= COUNTING;
            end else begin
              timer <= timer + 5'd1;
            end

          COUNTING:
            if (count_done) state <= next_use;

          // BINARY SEARCH, MSB first: a higher code lowers f, so keep the bit while the count reaches the target
          COARSE: begin
            timer <= '0;
            if (count >= 16'(TARGET)) result <= band;
            if (bit_index == 3'd0) begin
              band  <= (count >= 16'(TARGET)) ? band : result;
              done  <= 1'b1;
              state <= IDLE;
            end else begin
              band      <= ((count >= 16'(TARGET)) ? band : result) | (5'd1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
              state     <= SETTLING;
            end
          end

          // RE-STEP until the count error changes sign, at most four steps and never past band 0 or 31
          RESTEP: begin
            timer <= '0;
            if (error == 0 || (!first_step && (error > 0) != direction_up)
                || steps == 3'(RESTEPS)
                || (error > 0 && band == 5'd31) || (error < 0 && band == 5'd0)) begin
              done  <= 1'b1;
              state <= IDLE;
            end else begin
              direction_up <= error > 0;
              first_step   <= 1'b0;
              steps        <= steps + 3'd1;
              band         <= (error > 0) ? band + 5'd1 : band - 5'd1;
              state        <= SETTLING;
            end
          end

          // LONG COUNTS of the band and the neighbour its count points to
          PAIR_FIRST: begin
            timer           <= '0;
            first_band      <= band;
            first_magnitude <= magnitude;
            if (error_long == 0 || (error_long > 0 && band == 5'd31) || (error_long < 0 && band == 5'd0)) begin
              done  <= 1'b1;
              state <= IDLE;
            end else begin
              band     <= (error_long > 0) ? band + 5'd1 : band - 5'd1;
              next_use <= PAIR_SECOND;
              state    <= SETTLING;
            end
          end

          PAIR_SECOND: begin
            if (magnitude >= first_magnitude) band <= first_band;
            done  <= 1'b1;
            state <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
