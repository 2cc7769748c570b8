// DBI-AC encoder on the word clock, over one word of every DQ lane. An interval whose byte would
// toggle more than half of the DQ lines against the byte sent before it is sent inverted with DBI
// high. A word passes three registers (input, votes of every interval, output), and the output
// stage picks each interval's inversion from a prefix of the votes and the DBI bit last sent.
// Words with enable_i low pass unchanged with dbi_i on the DBI lane, and words with valid_i low
// go out as zeros.
module brolane_dbi_enc #(
  parameter int DQ = 8,
  parameter int WIDTH = 16
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic valid_i,
  input  logic enable_i,
  input  logic [DQ*WIDTH-1:0] data_i,
  input  logic [WIDTH-1:0] dbi_i,
  output logic [DQ*WIDTH-1:0] data_o,
  output logic [WIDTH-1:0] dbi_o
);

  localparam int Half = DQ / 2;
  localparam int CountBits = $clog2(DQ + 1);

  typedef logic [DQ-1:0] byte_t;

  // Valid and enable travel with the word
  logic [1:0] valid_q, enable_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      valid_q <= '0;
      enable_q <= '0;
    end else begin
      valid_q <= {valid_q[0], valid_i};
      enable_q <= {enable_q[0], valid_i && enable_i};
    end
  end

  // Word stages
  logic [DQ*WIDTH-1:0] data0_q, data1_q;
  logic [WIDTH-1:0] dbi0_q, dbi1_q;

  always_ff @(posedge clk_i) begin
    data0_q <= data_i;
    data1_q <= data0_q;
    dbi0_q <= dbi_i;
    dbi1_q <= dbi0_q;
  end

  // The votes only see words that are encoded, so they hold still in every other mode. The
  // first interval is compared with the last byte of the word before, in data1_q by then,
  // which went out as zeros if that word was not valid.
  logic [DQ*WIDTH-1:0] vote_data;
  logic [DQ-1:0] vote_last;
  logic vote_after_valid;

  assign vote_data = enable_q[0] ? data0_q : '0;
  assign vote_after_valid = enable_q[0] && valid_q[1];

  for (genvar l = 0; l < DQ; l++) begin : gen_last
    assign vote_last[l] = vote_after_valid && data1_q[l*WIDTH + WIDTH - 1];
  end

  // Votes of each interval: if_clear when the byte before went out as it was, if_set when it
  // went out inverted, so that DQ - n lines toggle instead of n
  logic [WIDTH-1:0] if_clear, if_set, if_clear_q, if_set_q;

  always_comb begin
    for (int u = 0; u < WIDTH; u++) begin
      byte_t changed;
      logic [CountBits-1:0] toggles;
      toggles = '0;
      for (int l = 0; l < DQ; l++) begin
        changed[l] = vote_data[l*WIDTH + u]
                   ^ ((u == 0) ? vote_last[l] : vote_data[l*WIDTH + (u == 0 ? 0 : u - 1)]);
        toggles = toggles + CountBits'(changed[l]);
      end
      if_clear[u] = (toggles > CountBits'(Half));
      if_set[u] = (toggles < CountBits'(DQ - Half));
    end
  end

  always_ff @(posedge clk_i) begin
    if (enable_q[0]) begin
      if_clear_q <= if_clear;
      if_set_q <= if_set;
    end
  end

  // Kogge-Stone prefix of the votes as maps from the DBI bit before the word to each
  // interval's own
  logic [WIDTH-1:0] map_clear, map_set;

  always_comb begin
    map_clear = if_clear_q;
    map_set = if_set_q;
    for (int span = 1; span < WIDTH; span *= 2) begin
      logic [WIDTH-1:0] clear_before, set_before;
      clear_before = map_clear;
      set_before = map_set;
      for (int u = span; u < WIDTH; u++) begin
        map_clear[u] = clear_before[u - span] ? set_before[u] : clear_before[u];
        map_set[u] = set_before[u - span] ? set_before[u] : clear_before[u];
      end
    end
  end

  // Output. inverted_q says whether the last interval sent went out inverted; a word that
  // is not encoded leaves it clear.
  logic inverted_q;
  logic [WIDTH-1:0] coded_dbi;

  assign coded_dbi = inverted_q ? map_set : map_clear;

  always_ff @(posedge clk_i) begin
    inverted_q <= enable_q[1] && coded_dbi[WIDTH-1];
  end

  always_ff @(posedge clk_i) begin
    if (!valid_q[1]) begin
      data_o <= '0;
      dbi_o <= '0;
    end else if (enable_q[1]) begin
      data_o <= data1_q ^ {DQ{coded_dbi}};
      dbi_o <= coded_dbi;
    end else begin
      data_o <= data1_q;
      dbi_o <= dbi1_q;
    end
  end

endmodule
