// Multi-bit crossing by a continuous request and acknowledge handshake.
// The source captures its bus into a holding register, flips a request and waits for the
// acknowledge to come back before capturing again, so the holding register is stable whenever
// the destination copies it. Any value is seen at the destination within about six cycles
// of the slower clock, and never torn.
module brolane_sync_bus #(
  parameter int WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic src_clk_i,
  input  logic src_rst_ni,
  input  logic [WIDTH-1:0] src_data_i,
  input  logic dst_clk_i,
  input  logic dst_rst_ni,
  output logic [WIDTH-1:0] dst_data_o
);

  logic req_q, ack_q;
  logic req_dst, ack_src;
  logic [WIDTH-1:0] hold_q;

  // Source side
  brolane_sync u_ack_sync (
    .clk_i(src_clk_i), .rst_ni(src_rst_ni), .d_i(ack_q), .q_o(ack_src)
  );

  always_ff @(posedge src_clk_i or negedge src_rst_ni) begin
    if (!src_rst_ni) begin
      req_q <= 1'b0;
    end else if (req_q == ack_src) begin
      req_q <= ~req_q;
    end
  end

  // The holding register is loaded with the request's first toggle, before the destination
  // can copy it, so it needs no reset.
  always_ff @(posedge src_clk_i) begin
    if (req_q == ack_src) begin
      hold_q <= src_data_i;
    end
  end

  // Destination side
  brolane_sync u_req_sync (
    .clk_i(dst_clk_i), .rst_ni(dst_rst_ni), .d_i(req_q), .q_o(req_dst)
  );

  always_ff @(posedge dst_clk_i or negedge dst_rst_ni) begin
    if (!dst_rst_ni) begin
      ack_q <= 1'b0;
      dst_data_o <= RESET_VALUE;
    end else if (req_dst != ack_q) begin
      ack_q <= req_dst;
      dst_data_o <= hold_q;
    end
  end

endmodule
