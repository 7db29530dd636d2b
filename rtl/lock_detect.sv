// Lock detector on the lock-window samples.
module lock_detect (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic near,        // synchronised, one sample a reference cycle
  output logic lock
);

  localparam int ACQUIRE = 64;
  localparam int WINDOW  = 64;
  localparam int MISSES  = 4;

  logic [6:0] run_length;
  logic [5:0] window;
  logic [2:0] misses;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock       <= 1'b0;
      run_length <= '0;
      window     <= '0;
      misses     <= '0;
    end else if (!enable) begin
      lock       <= 1'b0;
      run_length <= '0;
      window     <= '0;
      misses     <= '0;
    end else if (!lock) begin
      // ACQUIRE
      run_length <= near ? run_length + 7'd1 : '0;
      if (near && run_length == 7'(ACQUIRE - 1)) begin
        lock   <= 1'b1;
        window <= '0;
        misses <= '0;
      end
    end else begin
      // HOLD
      window <= window + 6'd1;
      if (!near && misses == 3'(MISSES - 1)) begin
        lock       <= 1'b0;
        run_length <= '0;
      end else if (window == 6'(WINDOW - 1)) begin
        misses <= '0;
      end else if (!near) begin
        misses <= misses + 3'd1;
      end
    end

endmodule
