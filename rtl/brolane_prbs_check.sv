// PRBS checker that locks to the received stream, then counts each wrong bit once.
// While held off it loads its state from the received bits, and afterwards it runs its own
// generator, so a single wrong bit is not counted again by the taps that see it later.
module brolane_prbs_check #(
  parameter int WIDTH = 16,
  parameter int HOLDOFF = 32
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic valid_i,
  input  logic [WIDTH-1:0] word_i,
  input  logic prbs31_i,
  input  logic restart_i,
  input  logic clear_i,
  output logic locked_o,
  output logic [31:0] errors_o
);

  logic [30:0] state_q, state_d;
  logic [$clog2(HOLDOFF+1)-1:0] holdoff_q;
  logic [$clog2(WIDTH+1)-1:0] wrong;
  logic locked;
  logic [32:0] sum;

  assign locked = (holdoff_q == '0);
  assign locked_o = locked;

  always_comb begin
    state_d = state_q;
    wrong = '0;
    for (int i = 0; i < WIDTH; i++) begin
      logic expected;
      expected = prbs31_i ? (state_d[27] ^ state_d[30]) : (state_d[5] ^ state_d[6]);
      wrong = wrong + (expected != word_i[i]);
      state_d = {state_d[29:0], locked ? expected : word_i[i]};
    end
    sum = {1'b0, errors_o} + wrong;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= '0;
      holdoff_q <= ($clog2(HOLDOFF+1))'(HOLDOFF);
      errors_o <= '0;
    end else begin
      if (restart_i) begin
        holdoff_q <= ($clog2(HOLDOFF+1))'(HOLDOFF);
      end else if (valid_i && !locked) begin
        holdoff_q <= holdoff_q - 1'b1;
      end

      if (valid_i) begin
        state_q <= state_d;
      end

      if (clear_i) begin
        errors_o <= '0;
      end else if (valid_i && locked && !restart_i) begin
        errors_o <= sum[32] ? '1 : sum[31:0];
      end
    end
  end

endmodule
