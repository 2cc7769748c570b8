// DBI-AC encoder over one word of every DQ lane, one unit interval after another.
// A byte that would toggle more than half of the DQ lines against the byte sent before it
// is sent inverted with DBI high. The vote of each interval depends on the DBI bit before it,
// which is too deep for one 2 GHz cycle, so the encoder is a pipeline of five stages that
// advance together on valid_i: input, toggle counts, votes, prefix, output.
module brolane_dbi_enc #(
  parameter int DQ = 8,
  parameter int WIDTH = 16,
  // Copies of valid_i, each driving a share of the stages, to keep the enable fanout down
  parameter int VALID_COPIES = 1
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic [VALID_COPIES-1:0] valid_i,
  input  logic enable_i,
  input  logic [DQ*WIDTH-1:0] data_i,
  output logic [DQ*WIDTH-1:0] data_o,
  output logic [WIDTH-1:0] dbi_o
);

  localparam int Half = DQ / 2;
  localparam int HalfBits = $clog2(DQ - Half + 1);
  localparam int CountBits = $clog2(DQ + 1);

  typedef logic [DQ-1:0] byte_t;

  byte_t bytes_in [WIDTH];
  byte_t bytes0_q [WIDTH], bytes1_q [WIDTH], bytes2_q [WIDTH], bytes3_q [WIDTH];
  logic [3:0] enable_q;

  always_comb begin
    for (int u = 0; u < WIDTH; u++) begin
      for (int l = 0; l < DQ; l++) begin
        bytes_in[u][l] = data_i[l*WIDTH + u];
      end
    end
  end

  // Toggles against the raw byte before, in two halves. The first interval is compared with
  // the last raw byte of the word before, which is in the next stage by then.
  logic [HalfBits-1:0] low_count [WIDTH], high_count [WIDTH];
  logic [HalfBits-1:0] low_count_q [WIDTH], high_count_q [WIDTH];

  always_comb begin
    for (int u = 0; u < WIDTH; u++) begin
      byte_t changed;
      changed = bytes0_q[u] ^ ((u == 0) ? bytes1_q[WIDTH-1] : bytes0_q[u == 0 ? 0 : u - 1]);
      low_count[u] = '0;
      high_count[u] = '0;
      for (int l = 0; l < Half; l++) begin
        low_count[u] = low_count[u] + HalfBits'(changed[l]);
      end
      for (int l = Half; l < DQ; l++) begin
        high_count[u] = high_count[u] + HalfBits'(changed[l]);
      end
    end
  end

  // Votes of each interval: if_clear when the byte before went out as it was, if_set when it
  // went out inverted, so that DQ - p lines toggle instead of p
  logic [WIDTH-1:0] if_clear, if_set, if_clear_q, if_set_q;

  always_comb begin
    for (int u = 0; u < WIDTH; u++) begin
      logic [CountBits-1:0] toggles;
      toggles = CountBits'(low_count_q[u]) + CountBits'(high_count_q[u]);
      if_clear[u] = (toggles > CountBits'(Half));
      if_set[u] = (CountBits'(DQ) - toggles > CountBits'(Half));
    end
  end

  // Kogge-Stone prefix of the votes as maps from the DBI bit before the word to each
  // interval's own
  logic [WIDTH-1:0] map_clear, map_set, map_clear_q, map_set_q;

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

  // Output: the last DBI bit sent picks each interval's vote
  logic [WIDTH-1:0] dbi_d;
  logic [DQ*WIDTH-1:0] data_d;

  always_comb begin
    for (int u = 0; u < WIDTH; u++) begin
      dbi_d[u] = enable_q[3] && (dbi_o[WIDTH-1] ? map_set_q[u] : map_clear_q[u]);
      for (int l = 0; l < DQ; l++) begin
        data_d[l*WIDTH + u] = bytes3_q[u][l] ^ dbi_d[u];
      end
    end
  end

  // Stages, each enabled by its own copy of valid_i
  logic [4:0] advance;

  always_comb begin
    for (int stage = 0; stage < 5; stage++) begin
      advance[stage] = valid_i[stage % VALID_COPIES];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int u = 0; u < WIDTH; u++) begin
        bytes0_q[u] <= '0;
      end
      enable_q[0] <= 1'b0;
    end else if (advance[0]) begin
      for (int u = 0; u < WIDTH; u++) begin
        bytes0_q[u] <= bytes_in[u];
      end
      enable_q[0] <= enable_i;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int u = 0; u < WIDTH; u++) begin
        bytes1_q[u] <= '0;
        low_count_q[u] <= '0;
        high_count_q[u] <= '0;
      end
      enable_q[1] <= 1'b0;
    end else if (advance[1]) begin
      for (int u = 0; u < WIDTH; u++) begin
        bytes1_q[u] <= bytes0_q[u];
        low_count_q[u] <= low_count[u];
        high_count_q[u] <= high_count[u];
      end
      enable_q[1] <= enable_q[0];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int u = 0; u < WIDTH; u++) begin
        bytes2_q[u] <= '0;
      end
      enable_q[2] <= 1'b0;
      if_clear_q <= '0;
      if_set_q <= '0;
    end else if (advance[2]) begin
      for (int u = 0; u < WIDTH; u++) begin
        bytes2_q[u] <= bytes1_q[u];
      end
      enable_q[2] <= enable_q[1];
      if_clear_q <= if_clear;
      if_set_q <= if_set;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int u = 0; u < WIDTH; u++) begin
        bytes3_q[u] <= '0;
      end
      enable_q[3] <= 1'b0;
      map_clear_q <= '0;
      map_set_q <= '0;
    end else if (advance[3]) begin
      for (int u = 0; u < WIDTH; u++) begin
        bytes3_q[u] <= bytes2_q[u];
      end
      enable_q[3] <= enable_q[2];
      map_clear_q <= map_clear;
      map_set_q <= map_set;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      data_o <= '0;
      dbi_o <= '0;
    end else if (advance[4]) begin
      data_o <= data_d;
      dbi_o <= dbi_d;
    end
  end

endmodule
