// Register block on the reference clock.
module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_wr,
  output logic [7:0]  reg_rdata,
  // CTRL
  output logic        run,
  output logic        out_enable,
  output logic        force_fallback,
  output logic        band_override,
  output logic        tail_override,
  output logic        cur_override,
  // override values
  output logic [4:0]  band_value,
  output logic [2:0]  tail_value,
  output logic [2:0]  cur_value,
  // read back
  input  logic [4:0]  band,
  input  logic [2:0]  tail,
  input  logic        fallback,
  input  logic [2:0]  cur,
  input  logic        lock,
  input  logic        lor,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        amp_high,
  input  logic [3:0]  state,
  input  logic [15:0] count
);

  localparam logic [2:0] CTRL        = 3'd0;
  localparam logic [2:0] BAND        = 3'd1;
  localparam logic [2:0] TAIL        = 3'd2;
  localparam logic [2:0] STATUS      = 3'd3;
  localparam logic [2:0] COUNT_LOW   = 3'd4;
  localparam logic [2:0] COUNT_HIGH  = 3'd5;

  logic [7:0] count_high;

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {cur_override, tail_override, band_override, force_fallback, out_enable, run} <= '0;
      band_value <= 5'd16;
      tail_value <= 3'd4;
      cur_value  <= '0;
    end else if (reg_wr) begin
      // The overrides and their codes are written only while run is low, because the start checks them.
      case (reg_addr)
        CTRL: begin
          {out_enable, run} <= reg_wdata[1:0];
          if (!run) {cur_override, tail_override, band_override, force_fallback} <= reg_wdata[5:2];
        end
        BAND: if (!run) band_value <= reg_wdata[4:0];
        TAIL: if (!run) {cur_value, tail_value} <= {reg_wdata[6:4], reg_wdata[2:0]};
        default: ;
      endcase
    end

  // READS
  // Reading the low byte of COUNT latches the high byte, so a pair of reads is one count.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reg_rdata  <= '0;
      count_high <= '0;
    end else begin
      case (reg_addr)
        CTRL:       reg_rdata <= {2'b00, cur_override, tail_override, band_override, force_fallback, out_enable, run};
        BAND:       reg_rdata <= {3'b000, band};
        // STATUS has no bit left, so amp_high reads as the top bit of TAIL.
        TAIL:       reg_rdata <= {amp_high, cur, fallback, tail};
        STATUS:     reg_rdata <= {state, cal_fail, cal_done, lor, lock};
        COUNT_LOW:  reg_rdata <= count[7:0];
        COUNT_HIGH: reg_rdata <= count_high;
        default:    reg_rdata <= '0;
      endcase
      if (!reg_wr && reg_addr == COUNT_LOW) count_high <= count[15:8];
    end

endmodule
