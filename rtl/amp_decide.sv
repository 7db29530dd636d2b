// One comparator decision: a settling wait, then the majority of three strobes.
module amp_decide (
  input  logic clk,
  input  logic rst_n,
  input  logic clear,
  input  logic start,
  input  logic amp_ok,      // synchronised
  output logic strobe,
  output logic done,
  output logic over
);

  localparam int SETTLE = 16;
  localparam int READ   = 4;   // strobe to synchronised decision, with a cycle to spare

  typedef enum logic [1:0] {IDLE, SETTLING, STROBING, READING} state_t;

  state_t     state;
  logic [4:0] timer;
  logic [1:0] strobes, votes;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state   <= IDLE;
      timer   <= '0;
      strobes <= '0;
      votes   <= '0;
      strobe  <= 1'b0;
      done    <= 1'b0;
      over    <= 1'b0;
    end else begin
      done   <= 1'b0;
      strobe <= 1'b0;
      if (clear) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              timer   <= '0;
              strobes <= '0;
              votes   <= '0;
              state   <= SETTLING;
            end

          SETTLING:
            if (timer == 5'(SETTLE - 1)) begin
              strobe <= 1'b1;
              timer  <= '0;
              state  <= STROBING;
            end else begin
              timer <= timer + 5'd1;
            end

          STROBING:
            state <= READING;

          READING:
            if (timer == 5'(READ - 1)) begin
              timer <= '0;
              if (strobes == 2'd2) begin
                over  <= (votes + 2'(amp_ok)) >= 2'd2;
                done  <= 1'b1;
                state <= IDLE;
              end else begin
                votes   <= votes + 2'(amp_ok);
                strobes <= strobes + 2'd1;
                strobe  <= 1'b1;
                state   <= STROBING;
              end
            end else begin
              timer <= timer + 5'd1;
            end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
