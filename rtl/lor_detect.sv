// Loss-of-reference detector, run on the feedback clock.
module lor_detect (
  input  logic ref_clk,
  input  logic fb_clk,
  input  logic ref_rst_n,
  input  logic fb_rst_n,
  input  logic in_lock,     // ref domain
  output logic lor_fb,      // fb domain, freezes the pump at once
  output logic lor          // ref domain
);

  // REFERENCE TOGGLE
  logic ref_toggle;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) ref_toggle <= 1'b0;
    else            ref_toggle <= ~ref_toggle;

  // FEEDBACK SIDE
  // The toggle is sampled on both fb_clk edges. A sampler that sits on the reference edge can read two empty
  // periods in a row when the frequency steps the drift back across that edge, but the other sampler is then
  // half a period away and sees every toggle, so a period counts as empty only when both see nothing.
  logic       rise_sample;

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) rise_sample <= 1'b0;
    else           rise_sample <= ref_toggle;

  logic       fall_sample, fall_last, rise_last, seen, missed_in_lock, armed;
  logic       lock_meta, lock_fb, clear_meta, clear_fb;
  logic [1:0] misses;
  logic [4:0] run_length;   // periods with a toggle since the last empty one
  logic       clear_request;

  assign seen = (fall_sample ^ fall_last) || (rise_sample ^ rise_last);

  // In lock the falling edge sits half a period from every reference edge, so the toggle itself is read there
  // without a synchroniser, and a missing edge freezes the pump half a period after it.
  assign missed_in_lock = lock_fb && (ref_toggle == fall_sample);

  always_ff @(negedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      fall_sample <= 1'b0;
      fall_last   <= 1'b0;
      rise_last   <= 1'b0;
      lock_meta   <= 1'b0;
      lock_fb     <= 1'b0;
      clear_meta  <= 1'b0;
      clear_fb    <= 1'b0;
      misses      <= '0;
      run_length  <= '0;
      armed       <= 1'b0;
      lor_fb      <= 1'b0;
    end else begin
      armed                  <= 1'b1;
      fall_sample            <= ref_toggle;
      fall_last              <= fall_sample;
      rise_last              <= rise_sample;
      {lock_fb, lock_meta}   <= {lock_meta, in_lock};
      {clear_fb, clear_meta} <= {clear_meta, clear_request};

      // The first comparison after reset holds a reset value, not a sample.
      if (seen || !armed) misses <= '0;
      else if (misses != 2'd3) misses <= misses + 2'd1;

      if (!seen) run_length <= '0;
      else if (run_length != 5'd31) run_length <= run_length + 5'd1;

      // Two empty periods out of lock.
      if (armed && (missed_in_lock || (!seen && misses != 2'd0))) lor_fb <= 1'b1;
      // The reference side counts its own 16 cycles, but a reference that stops again in between freezes that
      // count, so the flag also waits for 16 periods in a row with a toggle here.
      else if (seen && clear_fb && run_length >= 5'd15) lor_fb <= 1'b0;
    end

  // REFERENCE SIDE
  logic [4:0] good;

  sync2 u_lor (.clk(ref_clk), .rst_n(ref_rst_n), .d(lor_fb), .q(lor));

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      good          <= '0;
      clear_request <= 1'b0;
    end else if (!lor) begin
      good          <= '0;
      clear_request <= 1'b0;
    end else if (good == 5'd16) begin
      clear_request <= 1'b1;
    end else begin
      good <= good + 5'd1;
    end

endmodule
