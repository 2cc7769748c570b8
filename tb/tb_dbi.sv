// DBI-AC encoder and decoder side by side, each driven on its own
module tb_dbi;
  import brolane_pkg::*;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enc_valid = 1'b0, dec_valid = 1'b0;
  logic [DQ_LANES*WORD_BITS-1:0] enc_in = '0, dec_in = '0;
  logic [WORD_BITS-1:0] dec_dbi = '0;
  logic [DQ_LANES*WORD_BITS-1:0] enc_out, dec_out;
  logic [WORD_BITS-1:0] enc_dbi;
  logic dec_out_valid;

  always #500 clk = ~clk;

  brolane_dbi_enc #(.DQ(DQ_LANES), .WIDTH(WORD_BITS)) u_enc (
    .clk_i(clk), .rst_ni(rst_n), .valid_i(enc_valid), .enable_i(1'b1),
    .data_i(enc_in), .dbi_i('0), .data_o(enc_out), .dbi_o(enc_dbi)
  );

  brolane_dbi_dec #(.DQ(DQ_LANES), .WIDTH(WORD_BITS)) u_dec (
    .clk_i(clk), .rst_ni(rst_n), .valid_i(dec_valid), .enable_i(1'b1),
    .data_i(dec_in), .dbi_i(dec_dbi), .valid_o(dec_out_valid), .data_o(dec_out)
  );

endmodule
