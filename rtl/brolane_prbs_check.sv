// PRBS checker that locks to the received stream, then counts each wrong bit once.
// While held off it loads its state from the received bits, and afterwards it runs its own
// generator, so a single wrong bit is not counted again by the taps that see it later.
// A word's wrong bits are counted in two halves in the cycle it arrives, and both halves are
// added in the next, so the count lags the stream by one word. A clear also drops the word in
// flight.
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
  localparam int HalfBits = $clog2(WIDTH / 2 + 1);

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

  // Wrong bits of the word, counted by halves. The state is loaded from the stream before it
  // is used, and the counts only go on with their valid bit, so neither needs a reset.
  logic [WIDTH-1:0] wrong;
  logic [HalfBits-1:0] wrong_low_q, wrong_high_q;
  logic wrong_valid_q;

  assign wrong = expected ^ word_i;

  always_ff @(posedge clk_i) begin
    if (valid_i) begin
      state_q <= state_d;
      wrong_low_q <= popcount(wrong[WIDTH/2-1:0]);
      wrong_high_q <= popcount(wrong[WIDTH-1:WIDTH/2]);
    end
  end

  // Saturating add. The counts only reach the low bits, and their carry increments the upper
  // bits unless those are all ones, in which case the low bits stick at ones instead. A word
  // adds at most WIDTH, so the low bits carry at most every other word, and the upper bits
  // are found all ones from a register one word late.
  localparam int UpperBits = 32 - CountBits;

  logic [CountBits:0] low;
  logic upper_full_q, carry;
  logic [31:0] errors_d;

  always_ff @(posedge clk_i) begin
    upper_full_q <= &errors_o[31:CountBits];
  end

  always_comb begin
    low = {1'b0, errors_o[CountBits-1:0]} + (CountBits+1)'(wrong_low_q) +
          (CountBits+1)'(wrong_high_q);
    carry = low[CountBits] && !upper_full_q;
    errors_d[31:CountBits] = errors_o[31:CountBits] + UpperBits'(carry);
    errors_d[CountBits-1:0] = low[CountBits-1:0] | {CountBits{low[CountBits] && upper_full_q}};
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      holdoff_q <= ($clog2(HOLDOFF+1))'(HOLDOFF);
      wrong_valid_q <= 1'b0;
    end else begin
      if (restart_i) begin
        holdoff_q <= ($clog2(HOLDOFF+1))'(HOLDOFF);
      end else if (valid_i && !locked) begin
        holdoff_q <= holdoff_q - 1'b1;
      end
      wrong_valid_q <= valid_i && locked && !restart_i && !clear_i;
    end
  end

  // The counter is cleared on the clock, and also while the domain's reset is held, to spare
  // its 32 flops an asynchronous reset. The reset synchroniser holds the reset for two edges
  // after its release, so the counter is zero before the crossing first copies it.
  always_ff @(posedge clk_i) begin
    if (!rst_ni || clear_i) begin
      errors_o <= '0;
    end else if (wrong_valid_q) begin
      errors_o <= errors_d;
    end
  end

  // Balanced adder tree
  function automatic logic [HalfBits-1:0] popcount(logic [WIDTH/2-1:0] bits);
    logic [HalfBits-1:0] partial [WIDTH/2];
    for (int i = 0; i < WIDTH / 2; i++) begin
      partial[i] = HalfBits'(bits[i]);
    end
    for (int span = 1; span < WIDTH / 2; span *= 2) begin
      for (int i = 0; i + span < WIDTH / 2; i += 2 * span) begin
        partial[i] = partial[i] + partial[i + span];
      end
    end
    return partial[0];
  endfunction

endmodule
