// DBI-AC encoder over one word of every DQ lane, one unit interval after another.
// A byte that would toggle more than half of the DQ lines against the byte sent before it
// is sent inverted with DBI high.
module brolane_dbi_enc #(
  parameter int DQ = 8,
  parameter int WIDTH = 16
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic valid_i,
  input  logic enable_i,
  input  logic [DQ*WIDTH-1:0] data_i,
  output logic [DQ*WIDTH-1:0] data_o,
  output logic [WIDTH-1:0] dbi_o
);

  logic [DQ-1:0] last_q, last_d;
  logic [DQ*WIDTH-1:0] data_d;
  logic [WIDTH-1:0] dbi_d;

  always_comb begin
    last_d = last_q;
    for (int u = 0; u < WIDTH; u++) begin
      logic [DQ-1:0] byte_in;
      logic [$clog2(DQ+1)-1:0] toggles;
      for (int l = 0; l < DQ; l++) begin
        byte_in[l] = data_i[l*WIDTH + u];
      end
      toggles = '0;
      for (int l = 0; l < DQ; l++) begin
        toggles = toggles + (byte_in[l] ^ last_d[l]);
      end
      dbi_d[u] = enable_i && (toggles > DQ / 2);
      if (dbi_d[u]) begin
        byte_in = ~byte_in;
      end
      for (int l = 0; l < DQ; l++) begin
        data_d[l*WIDTH + u] = byte_in[l];
      end
      last_d = byte_in;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      last_q <= '0;
      data_o <= '0;
      dbi_o <= '0;
    end else if (valid_i) begin
      last_q <= last_d;
      data_o <= data_d;
      dbi_o <= dbi_d;
    end
  end

endmodule
