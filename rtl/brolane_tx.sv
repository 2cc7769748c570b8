// Transmit side: word sources and the DBI-AC encoder on the 1 GHz word clock, the byte stage
// and the strobe pair on the 2 GHz clk_i. Each word cycle the sources give one word a lane,
// which reaches the encoder's output register, the word register, two cycles after its input
// register. The byte stage sends the word register's low byte on the clk_i edge between two word
// edges and its high byte on the next word edge.
module brolane_tx
  import brolane_pkg::*;
(
  input  logic clk_i,
  input  logic rst_ni,
  input  logic word_clk_i,
  input  logic word_rst_ni,
  input  tx_mode_e mode_i,
  input  logic prbs31_i,
  input  logic dbi_en_i,
  input  logic strobe_en_i,
  input  logic [DQ_LANES*WORD_BITS-1:0] word_i,
  output logic ready_o,
  output logic [LANES*SER_BITS-1:0] data_o,
  output logic [SER_BITS-1:0] strobe_t_o,
  output logic [SER_BITS-1:0] strobe_c_o
);

  // Strobe waits this many clk_i cycles (64 UI) at 0 after it is enabled
  localparam int StrobeQuiet = 8;

  // Copies of the byte select, each for three lanes
  localparam int SelectCopies = 3;
  localparam int LanesPerSelect = (LANES + SelectCopies - 1) / SelectCopies;

  // Mode decodes
  logic train_q, align_q, prbs_q, user_q, advance_q, prbs31_q, encode_q;
  logic live;

  always_ff @(posedge word_clk_i or negedge word_rst_ni) begin
    if (!word_rst_ni) begin
      train_q <= 1'b0;
      align_q <= 1'b0;
      prbs_q <= 1'b0;
      user_q <= 1'b0;
      advance_q <= 1'b0;
      prbs31_q <= 1'b0;
      encode_q <= 1'b0;
    end else begin
      train_q <= (mode_i == TxTrain);
      align_q <= (mode_i == TxAlign);
      prbs_q <= (mode_i == TxPrbs);
      user_q <= (mode_i == TxUser);
      advance_q <= (mode_i == TxTrain) || (mode_i == TxPrbs);
      prbs31_q <= prbs31_i && (mode_i != TxTrain);
      encode_q <= dbi_en_i && ((mode_i == TxPrbs) || (mode_i == TxUser));
    end
  end

  assign live = train_q || align_q || prbs_q || user_q;
  assign ready_o = user_q;

  // Generators, one a lane
  logic [LANES*WORD_BITS-1:0] prbs_words;

  for (genvar l = 0; l < LANES; l++) begin : gen_prbs
    brolane_prbs_gen #(
      .WIDTH(WORD_BITS),
      .SEED(31'h2A5C_3E01 ^ (31'(l) * 31'h0101_0133))
    ) u_prbs_gen (
      .clk_i(word_clk_i),
      .advance_i(advance_q),
      .prbs31_i(prbs31_q),
      .word_o(prbs_words[l*WORD_BITS +: WORD_BITS])
    );
  end

  // Word source. An idle word is sent as zeros by the encoder's output stage, so the source
  // need not clear it. Outside training the DBI lane sends zeros unless the encoder drives it.
  localparam int DqBits = DQ_LANES * WORD_BITS;

  logic [DqBits-1:0] source_dq;
  logic [WORD_BITS-1:0] source_dbi;

  assign source_dq = user_q ? word_i : align_q ? {DQ_LANES{ALIGN_WORD}} : prbs_words[DqBits-1:0];
  assign source_dbi = ({WORD_BITS{train_q}} & prbs_words[DBI_LANE*WORD_BITS +: WORD_BITS])
                    | ({WORD_BITS{align_q}} & ALIGN_WORD);

  // DBI-AC encoder, whose output register is the word register. Only mission words with DBI
  // on are encoded; every other word passes through its stages as it is, and idle sends zeros.
  logic [LANES*WORD_BITS-1:0] word;

  brolane_dbi_enc #(
    .DQ(DQ_LANES),
    .WIDTH(WORD_BITS)
  ) u_dbi_enc (
    .clk_i(word_clk_i),
    .rst_ni(word_rst_ni),
    .valid_i(live),
    .enable_i(encode_q),
    .data_i(source_dq),
    .dbi_i(source_dbi),
    .data_o(word[DqBits-1:0]),
    .dbi_o(word[DBI_LANE*WORD_BITS +: WORD_BITS])
  );

  // Byte select. A word edge flips word_phase_q, and byte_phase_q follows it one clk_i cycle
  // later, so the two differ exactly in the clk_i cycle after a word edge, whose closing edge
  // takes the low byte. Each copy toggles on its own output, so synthesis keeps them apart.
  logic [SelectCopies-1:0] word_phase_q, byte_phase_q, low;

  always_ff @(posedge word_clk_i or negedge word_rst_ni) begin
    if (!word_rst_ni) begin
      word_phase_q <= '0;
    end else begin
      word_phase_q <= ~word_phase_q;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      byte_phase_q <= '0;
    end else begin
      byte_phase_q <= word_phase_q;
    end
  end

  assign low = word_phase_q ^ byte_phase_q;

  // Byte register
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      data_o <= '0;
    end else begin
      for (int l = 0; l < LANES; l++) begin
        data_o[l*SER_BITS +: SER_BITS] <= low[l / LanesPerSelect]
            ? word[l*WORD_BITS +: SER_BITS] : word[l*WORD_BITS + SER_BITS +: SER_BITS];
      end
    end
  end

  // Strobe pair: strobe_t leads with a 1, strobe_c rises one UI later
  logic [$clog2(StrobeQuiet+1)-1:0] quiet_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      quiet_q <= ($clog2(StrobeQuiet+1))'(StrobeQuiet);
      strobe_t_o <= '0;
      strobe_c_o <= '0;
    end else if (!strobe_en_i) begin
      quiet_q <= ($clog2(StrobeQuiet+1))'(StrobeQuiet);
      strobe_t_o <= '0;
      strobe_c_o <= '0;
    end else if (quiet_q != '0) begin
      quiet_q <= quiet_q - 1'b1;
    end else begin
      strobe_t_o <= 8'h55;
      strobe_c_o <= 8'hAA;
    end
  end

endmodule
