// Control logic of the MONTAIL PLL.
module montail_ctrl #(
  parameter logic [6:0] STRESS_LEVEL = 7'd97
) (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,
  input  logic       amp_ok,
  input  logic       near,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_wr,
  output logic [7:0] reg_rdata,
  output logic [4:0] band,
  output logic [2:0] tail,
  output logic [2:0] cur,
  output logic       fallback,
  output logic       cp_en,
  output logic       vctrl_hold,
  output logic       amp_strobe,
  output logic [6:0] amp_level,
  output logic       out_en,
  output logic       pd
);

  // RESETS
  // The sequencer also resets the fb domain from a flop, to clear a loss flag that a stopped fb_clk holds.
  logic ref_rst_n, fb_rst_n, fb_restart;

  reset_sync u_ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
  reset_sync u_fb_reset  (.clk(fb_clk),  .rst_n(rst_n && !fb_restart), .rst_n_sync(fb_rst_n));

  // REGISTERS
  logic        run, out_enable, force_fallback, band_override, tail_override, cur_override;
  logic [4:0]  band_value;
  logic [2:0]  tail_value, cur_value;
  logic        lock, lor, lor_fb;
  logic        cal_done_flag, cal_fail, cal_fault, amp_high;
  logic [3:0]  state_code;
  logic [15:0] count;

  regs u_regs (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .reg_addr, .reg_wdata, .reg_wr, .reg_rdata,
    .run, .out_enable, .force_fallback, .band_override, .tail_override, .cur_override,
    .band_value, .tail_value, .cur_value,
    .band, .tail, .fallback, .cur,
    .lock(lock && !lor), .lor, .cal_done(cal_done_flag), .cal_fail, .amp_high, .state(state_code), .count
  );

  // INPUT SYNCHRONISERS
  logic near_sync, amp_ok_sync;

  sync2 u_near   (.clk(ref_clk), .rst_n(ref_rst_n), .d(near),   .q(near_sync));
  sync2 u_amp_ok (.clk(ref_clk), .rst_n(ref_rst_n), .d(amp_ok), .q(amp_ok_sync));

  // SEQUENCER
  logic init, clear, start_coarse, start_fine, start_long, start_cal, start_check;
  logic lock_enable, watch, seq_hold, seq_cp_en;
  logic search_done, cal_done, fb_stopped;

  sequencer u_sequencer (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .run, .lor, .lock, .fb_stopped, .search_done, .cal_done, .cal_fault,
    .init, .clear, .start_coarse, .start_fine, .start_long, .start_cal, .start_check,
    .lock_enable, .watch, .vctrl_hold(seq_hold), .cp_en(seq_cp_en), .fb_restart,
    .cal_done_flag, .state_code
  );

  // BAND SEARCH AND COUNTER
  logic count_start, count_long, count_done;

  band_search u_band_search (
    .clk(ref_clk), .rst_n(ref_rst_n), .init, .clear, .start_coarse, .start_fine, .start_long,
    .band_override, .band_value,
    .count_start, .count_long, .count_done, .count,
    .band, .done(search_done)
  );

  freq_counter u_counter (
    .ref_clk, .fb_clk, .ref_rst_n, .fb_rst_n,
    .start(count_start), .long_window(count_long), .abort(init || clear),
    .done(count_done), .count
  );

  // AMPLITUDE CALIBRATION
  logic       decide, decided, over;
  logic [6:0] fallback_level;

  amp_cal #(.STRESS_LEVEL(STRESS_LEVEL)) u_amp_cal (
    .clk(ref_clk), .rst_n(ref_rst_n), .init, .clear, .start(start_cal), .check(start_check), .watch,
    .cur_override, .cur_value, .tail_override, .tail_value, .force_fallback,
    .decide, .level(amp_level), .decided, .over,
    .cur, .tail, .fallback, .fallback_level,
    .done(cal_done), .cal_fail, .fault(cal_fault), .amp_high
  );

  amp_decide u_amp_decide (
    .clk(ref_clk), .rst_n(ref_rst_n), .clear(init || clear), .start(decide), .amp_ok(amp_ok_sync),
    .strobe(amp_strobe), .done(decided), .over
  );

  // LOCK AND REFERENCE WATCH
  lock_detect u_lock (
    .clk(ref_clk), .rst_n(ref_rst_n), .enable(lock_enable && !lor), .near(near_sync), .lock
  );

  lor_detect u_lor (
    .ref_clk, .fb_clk, .ref_rst_n, .fb_rst_n, .in_lock(lock), .lor_fb, .lor
  );

  // POWER-DOWN
  stop_ctrl u_stop (.ref_clk, .fb_clk, .rst_n, .run, .fb_stopped, .pd);

  // ANALOG CONTROLS
  // The loss flag from the feedback domain gates the pump and the outputs directly, because the reference
  // domain stops with the reference.
  assign cp_en      = seq_cp_en && run && !lor_fb;
  assign vctrl_hold = seq_hold;
  assign out_en     = out_enable && lock && state_code == 4'd8 && run && !lor_fb && !cal_fault;

`ifndef SYNTHESIS
  // STEP 2 TO 4 RULE
  always @(posedge ref_clk)
    if (ref_rst_n && state_code >= 4'd2 && state_code <= 4'd6)
      assert (vctrl_hold && !cp_en)
        else $error("montail_ctrl: step state %0d runs with vctrl_hold %b and cp_en %b", state_code, vctrl_hold, cp_en);

  // IN-LOCK RULE: no VCO code changes while out_en is high
  logic [11:0] codes_before;
  logic        out_en_before;
  always @(posedge ref_clk) begin
    if (ref_rst_n && out_en_before && out_en)
      assert ({band, tail, cur, fallback} == codes_before)
        else $error("montail_ctrl: VCO codes changed with out_en high");
    codes_before  <= {band, tail, cur, fallback};
    out_en_before <= ref_rst_n && out_en;
  end

  // FAULT RULE
  always @(posedge ref_clk)
    if (ref_rst_n && cal_fault)
      assert (!out_en && cur == 3'd0 && fallback)
        else $error("montail_ctrl: fault with out_en %b, cur %0d and fallback %b", out_en, cur, fallback);
`endif

endmodule
