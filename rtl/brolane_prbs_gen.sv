// PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), one word a cycle, bit 0 sent first.
// The state loads SEED on every cycle without advance_i, so each run starts from the seed and
// the state needs no reset. word_o is the word the next advance will send.
module brolane_prbs_gen #(
  parameter int WIDTH = 16,
  parameter logic [30:0] SEED = 31'h0000_0001
) (
  input  logic clk_i,
  input  logic advance_i,
  input  logic prbs31_i,
  output logic [WIDTH-1:0] word_o
);

  logic [30:0] state_q, state_d;

  always_comb begin
    state_d = state_q;
    for (int i = 0; i < WIDTH; i++) begin
      word_o[i] = prbs31_i ? (state_d[27] ^ state_d[30]) : (state_d[5] ^ state_d[6]);
      state_d = {state_d[29:0], word_o[i]};
    end
  end

  always_ff @(posedge clk_i) begin
    state_q <= advance_i ? state_d : SEED;
  end

endmodule
