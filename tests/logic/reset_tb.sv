`timescale 1ns / 1ps
// Reset test of the control logic with unknown inputs.
module reset_tb;

  localparam int SETTLE   = 16;     // reference cycles of a power-on reset before pd is defined
  localparam int HELD     = 48;
  localparam int IDLE     = 64;
  localparam int RUNNING  = 3000;

  logic       ref_clk = 1'b0;
  logic       fb_clk  = 1'b0;
  logic       rst_n   = 1'b0;
  logic       amp_ok, near, reg_wr;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic [2:0] tail, cur;
  logic       fallback, cp_en, vctrl_hold, amp_strobe, out_en, pd;
  logic [6:0] amp_level;

  montail_ctrl dut (.*);

  // CLOCKS
  // fb_clk runs 0.4% slow so that its phase walks through the reference cycle.
  always #5     ref_clk = ~ref_clk;
  always #5.02  fb_clk  = ~fb_clk;

  // CHECK
  int unknown, early, samples;
  logic [15:0] lfsr = 16'hace1;

  function automatic int count_unknown();
    int found;
    found = 0;
    found += $isunknown(reg_rdata);
    found += $isunknown(band);
    found += $isunknown(tail);
    found += $isunknown(cur);
    found += $isunknown(fallback);
    found += $isunknown(cp_en);
    found += $isunknown(vctrl_hold);
    found += $isunknown(amp_strobe);
    found += $isunknown(amp_level);
    found += $isunknown(out_en);
    found += $isunknown(pd);
    return found;
  endfunction

  task automatic sample(input string phase);
    int found;
    @(negedge ref_clk);
    found = count_unknown();
    samples += 1;
    if (found && unknown < 20)
      $display("unknown output in %s at %0t ns: rdata %b band %b tail %b cur %b fallback %b cp_en %b hold %b strobe %b level %b out_en %b pd %b",
               phase, $time, reg_rdata, band, tail, cur, fallback, cp_en, vctrl_hold, amp_strobe, amp_level, out_en, pd);
    unknown += found;
  endtask

  task automatic unknown_inputs();
    amp_ok    = 1'bx;
    near      = 1'bx;
    reg_wr    = 1'bx;
    reg_addr  = 3'bx;
    reg_wdata = 8'bx;
  endtask

  initial begin
    unknown = 0;
    early   = 0;
    samples = 0;

    // POWER-ON RESET
    unknown_inputs();
    repeat (SETTLE) begin
      @(negedge ref_clk);
      early += count_unknown();
    end
    repeat (HELD) sample("power-on reset");

    // RELEASE
    amp_ok    = 1'b0;
    near      = 1'b0;
    reg_wr    = 1'b0;
    reg_addr  = 3'd0;
    reg_wdata = 8'd0;
    rst_n     = 1'b1;
    repeat (IDLE) sample("idle");

    // RUN with known random comparator and lock-window inputs
    reg_wdata = 8'h03;
    reg_wr    = 1'b1;
    sample("run write");
    reg_wr = 1'b0;
    repeat (RUNNING) begin
      lfsr      = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      amp_ok    = lfsr[0];
      near      = lfsr[3] | lfsr[7];
      reg_addr  = lfsr[10:8];
      sample("running");
    end

    // RESET WHILE RUNNING
    unknown_inputs();
    rst_n = 1'b0;
    repeat (HELD) sample("reset while running");

    $display("unknown_before_settle = %0d", early);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
