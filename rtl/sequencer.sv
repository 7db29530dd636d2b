// Start-up sequencer: power-up, band search, calibration, final band, lock, hold and fault.
module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       lor,
  input  logic       lock,
  input  logic       fb_stopped,
  input  logic       search_done,
  input  logic       cal_done,
  input  logic       cal_fault,
  output logic       init,
  output logic       clear,
  output logic       start_coarse,
  output logic       start_fine,
  output logic       start_long,
  output logic       start_cal,
  output logic       start_check,
  output logic       lock_enable,
  output logic       watch,
  output logic       vctrl_hold,
  output logic       cp_en,
  output logic       fb_restart,
  output logic       cal_done_flag,
  output logic [3:0] state_code
);

  localparam int POWER_WAIT   = 256;
  localparam int LOCK_TIMEOUT = 4096;

  typedef enum logic [3:0] {
    IDLE      = 4'd0,
    POWER     = 4'd1,
    SEARCH    = 4'd2,
    CALIBRATE = 4'd3,
    FINAL     = 4'd4,
    CHECK     = 4'd5,
    COUNT     = 4'd6,
    LOCK_WAIT = 4'd7,
    LOCKED    = 4'd8,
    HOLD      = 4'd9,
    FAULT     = 4'd10
  } state_t;

  state_t      state;
  logic [11:0] timer;
  logic        final_done;

  assign state_code  = state;
  assign lock_enable = (state == LOCK_WAIT) || (state == LOCKED);
  assign watch       = state == LOCKED;
  assign cp_en       = lock_enable;
  assign vctrl_hold  = !(lock_enable || (state == HOLD && final_done));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      timer         <= '0;
      final_done    <= 1'b0;
      fb_restart    <= 1'b0;
      cal_done_flag <= 1'b0;
      init          <= 1'b1;
      clear         <= 1'b0;
      start_coarse  <= 1'b0;
      start_fine    <= 1'b0;
      start_long    <= 1'b0;
      start_cal     <= 1'b0;
      start_check   <= 1'b0;
    end else begin
      init         <= 1'b0;
      clear        <= 1'b0;
      start_coarse <= 1'b0;
      start_fine   <= 1'b0;
      start_long   <= 1'b0;
      start_cal    <= 1'b0;
      start_check  <= 1'b0;

      if (!run) begin
        if (state != IDLE) clear <= 1'b1;
        fb_restart <= 1'b0;
        state      <= IDLE;
      end else if (cal_fault && (state == CALIBRATE || state == CHECK || state == LOCKED)) begin
        // Calibration has parked cur at 0 in fallback, and the outputs stay off until run is cleared.
        clear         <= 1'b1;
        cal_done_flag <= 1'b1;
        state         <= FAULT;
      end else if (lor && state != IDLE && state != HOLD && state != FAULT) begin
        // Loss of reference: keep the codes and wait for the reference to be good again.
        clear <= 1'b1;
        state <= HOLD;
      end else begin
        case (state)
          IDLE:
            if (!lor) begin
              init          <= 1'b1;
              final_done    <= 1'b0;
              cal_done_flag <= 1'b0;
              timer         <= '0;
              state         <= POWER;
            end

          // STEP 1, every restart passes here
          POWER:
            if (timer == 12'(POWER_WAIT - 1)) begin
              start_coarse <= 1'b1;
              state        <= SEARCH;
            end else begin
              timer <= timer + 12'd1;
            end

          // STEP 2
          SEARCH:
            if (search_done) begin
              start_cal <= 1'b1;
              state     <= CALIBRATE;
            end

          // STEP 3
          CALIBRATE:
            if (cal_done) begin
              start_fine <= 1'b1;
              state      <= FINAL;
            end

          // STEP 4: re-step, top level at that band, then the long counts
          FINAL:
            if (search_done) begin
              start_check <= 1'b1;
              state       <= CHECK;
            end

          CHECK:
            if (cal_done) begin
              start_long <= 1'b1;
              state      <= COUNT;
            end

          COUNT:
            if (search_done) begin
              final_done    <= 1'b1;
              cal_done_flag <= 1'b1;
              timer         <= '0;
              state         <= LOCK_WAIT;
            end

          // STEP 5
          LOCK_WAIT:
            if (lock) begin
              state <= LOCKED;
            end else if (timer == 12'(LOCK_TIMEOUT - 1)) begin
              init          <= 1'b1;
              final_done    <= 1'b0;
              cal_done_flag <= 1'b0;
              timer         <= '0;
              state         <= POWER;
            end else begin
              timer <= timer + 12'd1;
            end

          // STEP 6
          LOCKED:
            if (!lock) begin
              timer <= '0;
              state <= LOCK_WAIT;
            end

          // The loss flag clears only on fb_clk edges, so a VCO that stopped during the loss would hold it
          // forever. The fb domain is then reset, which clears the flag, and the start is taken from step 1.
          HOLD:
            if (!lor) begin
              fb_restart <= 1'b0;
              timer      <= '0;
              if (final_done) begin
                state <= LOCK_WAIT;
              end else begin
                init          <= 1'b1;
                cal_done_flag <= 1'b0;
                state         <= POWER;
              end
            end else if (fb_stopped) begin
              fb_restart <= 1'b1;
              final_done <= 1'b0;
            end

          FAULT: ;

          default: state <= IDLE;
        endcase
      end
    end

endmodule
