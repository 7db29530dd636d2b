// Counts feedback cycles over a window of reference cycles.
module freq_counter (
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        ref_rst_n,
  input  logic        fb_rst_n,
  input  logic        start,
  input  logic        long_window,   // 2048 reference cycles, else 256
  input  logic        abort,
  output logic        done,
  output logic [15:0] count
);

  localparam int ACK_TIMEOUT = 16;

  // FEEDBACK SIDE
  logic [15:0] fb_count, fb_snap;
  logic        request, request_fb, ack;

  sync2 u_request (.clk(fb_clk), .rst_n(fb_rst_n), .d(request), .q(request_fb));

  // fb_snap only moves while a request is open, so the reference side reads it as stable data.
  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      fb_count <= '0;
      fb_snap  <= '0;
      ack      <= 1'b0;
    end else begin
      fb_count <= fb_count + 16'd1;
      if (request_fb != ack) begin
        fb_snap <= fb_count;
        ack     <= request_fb;
      end
    end

  // REFERENCE SIDE
  typedef enum logic [1:0] {IDLE, OPEN, CLOSE} state_t;

  state_t      state;
  logic        ack_ref, failed, first_taken;
  logic [11:0] timer;
  logic [4:0]  wait_ack;
  logic [15:0] first;
  logic [11:0] window_end;

  sync2 u_ack (.clk(ref_clk), .rst_n(ref_rst_n), .d(ack), .q(ack_ref));

  assign window_end = long_window ? 12'd2047 : 12'd255;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state       <= IDLE;
      request     <= 1'b0;
      failed      <= 1'b0;
      first_taken <= 1'b0;
      timer       <= '0;
      wait_ack    <= '0;
      first       <= '0;
      count       <= '0;
      done        <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              timer       <= '0;
              wait_ack    <= '0;
              first_taken <= 1'b0;
              // A request still open means the feedback clock stopped, so this window cannot count.
              failed      <= (ack_ref != request);
              if (ack_ref == request) request <= ~request;
              state       <= OPEN;
            end

          OPEN: begin
            timer <= timer + 12'd1;
            if (!failed && !first_taken) begin
              if (ack_ref == request) begin
                first       <= fb_snap;
                first_taken <= 1'b1;
              end else if (wait_ack == ACK_TIMEOUT[4:0]) begin
                failed <= 1'b1;
              end else begin
                wait_ack <= wait_ack + 5'd1;
              end
            end
            if (timer == window_end) begin
              wait_ack <= '0;
              if (!failed && first_taken) request <= ~request;
              state <= CLOSE;
            end
          end

          CLOSE:
            if (failed || !first_taken) begin
              count <= '0;
              done  <= 1'b1;
              state <= IDLE;
            end else if (ack_ref == request) begin
              count <= fb_snap - first;
              done  <= 1'b1;
              state <= IDLE;
            end else if (wait_ack == ACK_TIMEOUT[4:0]) begin
              count <= '0;
              done  <= 1'b1;
              state <= IDLE;
            end else begin
              wait_ack <= wait_ack + 5'd1;
            end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
