// Power-down after a stop, timed on the feedback clock.
module stop_ctrl (
  input  logic ref_clk,
  input  logic fb_clk,
  input  logic rst_n,
  input  logic run,         // ref domain
  output logic fb_stopped,  // ref domain
  output logic pd
);

  localparam int DRAIN = 8;  // fb_clk cycles with out_en low before pd

  logic stop;

  // Reset reaches pd only through the drain below, so the gated buffers never see pd mid-pulse.
  assign stop = !rst_n || !run;

  // FEEDBACK SIDE
  // No reset here: the drain fills with ones from any start state, which is what gives pd its power-on value.
  logic [1:0]       stop_fb;
  logic [DRAIN-1:0] drain;
  logic             beat;

  always_ff @(posedge fb_clk) begin
    stop_fb <= {stop_fb[0], stop};
    drain   <= stop_fb[1] ? {drain[DRAIN-2:0], 1'b1} : '0;
  end

  // The beat changes on the falling edge, half a period from the reference edges in lock.
  always_ff @(negedge fb_clk)
    beat <= drain[DRAIN-1] ? 1'b0 : ~beat;

  // FEEDBACK WATCH on the reference clock, not reset either so that it keeps watching through a reset
  logic [2:0] beat_ref;
  logic [1:0] quiet;

  always_ff @(posedge ref_clk) begin
    beat_ref <= {beat_ref[1:0], beat};
    quiet    <= {quiet[0], beat_ref[2] == beat_ref[1]};
  end

  assign fb_stopped = &quiet;

  // With fb_clk stopped no gate can pass a pulse, so pd rises at once.
  assign pd = stop && (drain[DRAIN-1] || fb_stopped);

endmodule
