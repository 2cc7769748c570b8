// PRBS checker that locks to the received stream, then counts each wrong bit once.
// While held off it loads its state from the received bits, and afterwards it runs its own
// generator, so a single wrong bit is not counted again by the taps that see it later.
// The count goes through two pipeline stages (wrong bits, then their number) before it is
// added, so the counter lags the stream by two cycles; a clear also drops what is in flight.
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

  localparam int CountBits = $clog2(WIDTH + 1);

  logic [30:0] state_q, state_d;
  logic [$clog2(HOLDOFF+1)-1:0] holdoff_q;
  logic [WIDTH-1:0] expected;
  logic locked;

  assign locked = (holdoff_q == '0);
  assign locked_o = locked;

  // Own generator for both polynomials, and the state loaded from the received bits
  always_comb begin
    logic [30:0] run7, run31, load;
    logic [WIDTH-1:0] expected7, expected31;
    run7 = state_q;
    run31 = state_q;
    load = state_q;
    for (int i = 0; i < WIDTH; i++) begin
      expected7[i] = run7[5] ^ run7[6];
      expected31[i] = run31[27] ^ run31[30];
      run7 = {run7[29:0], expected7[i]};
      run31 = {run31[29:0], expected31[i]};
      load = {load[29:0], word_i[i]};
    end
    expected = prbs31_i ? expected31 : expected7;
    state_d = !locked ? load : (prbs31_i ? run31 : run7);
  end

  // Count pipeline
  logic [WIDTH-1:0] wrong_bits_q;
  logic [CountBits-1:0] wrong_q;
  logic bits_valid_q, wrong_valid_q;

  // Saturating add. Only the low bits see the count, and the carry flips each upper bit whose
  // lower upper bits are all ones. Those are found by a Kogge-Stone prefix a cycle ahead, which
  // is safe because a count arrives at most every other cycle (a word takes two rx_clk cycles),
  // so the counter has not moved since.
  localparam int UpperBits = 32 - CountBits;

  logic [UpperBits-1:0] ones, ones_q;
  logic [31:0] errors_d;

  always_comb begin
    ones = errors_o[31:CountBits];
    for (int span = 1; span < UpperBits; span *= 2) begin
      logic [UpperBits-1:0] previous;
      previous = ones;
      for (int i = span; i < UpperBits; i++) begin
        ones[i] = previous[i] & previous[i - span];
      end
    end
  end

  always_comb begin
    logic [CountBits:0] low;
    logic carry;
    low = {1'b0, errors_o[CountBits-1:0]} + (CountBits+1)'(wrong_q);
    carry = low[CountBits];
    if (carry && ones_q[UpperBits-1]) begin
      errors_d = '1;
    end else begin
      errors_d = {errors_o[31:CountBits] ^ ({ones_q[UpperBits-2:0], 1'b1} & {UpperBits{carry}}),
                  low[CountBits-1:0]};
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= '0;
      holdoff_q <= ($clog2(HOLDOFF+1))'(HOLDOFF);
      wrong_bits_q <= '0;
      wrong_q <= '0;
      bits_valid_q <= 1'b0;
      wrong_valid_q <= 1'b0;
      errors_o <= '0;
      ones_q <= '0;
    end else begin
      ones_q <= ones;
      if (restart_i) begin
        holdoff_q <= ($clog2(HOLDOFF+1))'(HOLDOFF);
      end else if (valid_i && !locked) begin
        holdoff_q <= holdoff_q - 1'b1;
      end

      if (valid_i) begin
        state_q <= state_d;
      end

      bits_valid_q <= valid_i && locked && !restart_i && !clear_i;
      wrong_bits_q <= expected ^ word_i;
      wrong_valid_q <= bits_valid_q && !clear_i;
      wrong_q <= popcount(wrong_bits_q);

      if (clear_i) begin
        errors_o <= '0;
      end else if (wrong_valid_q) begin
        errors_o <= errors_d;
      end
    end
  end

  // Balanced adder tree
  function automatic logic [CountBits-1:0] popcount(logic [WIDTH-1:0] bits);
    logic [CountBits-1:0] partial [WIDTH];
    for (int i = 0; i < WIDTH; i++) begin
      partial[i] = CountBits'(bits[i]);
    end
    for (int span = 1; span < WIDTH; span *= 2) begin
      for (int i = 0; i + span < WIDTH; i += 2 * span) begin
        partial[i] = partial[i] + partial[i + span];
      end
    end
    return partial[0];
  endfunction

endmodule
