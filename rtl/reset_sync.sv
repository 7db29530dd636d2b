// Reset for one clock domain, asserted at once and released on that clock.
module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_n_sync
);

  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_n_sync, meta} <= 2'b00;
    else        {rst_n_sync, meta} <= {meta, 1'b1};

endmodule
