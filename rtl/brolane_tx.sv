// Transmit side on tx_clk: word sources, DBI-AC encoder, 16:8 serializer and the strobe pair.
// A word moves one stage on every other tx_clk edge (generator, encoder, serializer), and the
// serializer sends its low byte on that edge and its high byte on the next.
module brolane_tx
  import brolane_pkg::*;
(
  input  logic clk_i,
  input  logic rst_ni,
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

  // Strobe waits this many tx_clk cycles (64 UI) at 0 after it is enabled
  localparam int StrobeQuiet = 8;

  logic phase_q;
  logic step;

  assign step = phase_q;
  assign ready_o = step;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q <= 1'b0;
    end else begin
      phase_q <= ~phase_q;
    end
  end

  // Generators, one a lane
  logic [LANES*WORD_BITS-1:0] prbs_words;
  logic prbs31_lanes;

  assign prbs31_lanes = prbs31_i && (mode_i != TxTrain);

  for (genvar l = 0; l < LANES; l++) begin : gen_prbs
    brolane_prbs_gen #(
      .WIDTH(WORD_BITS),
      .SEED(31'h2A5C_3E01 ^ (31'(l) * 31'h0101_0133))
    ) u_prbs_gen (
      .clk_i,
      .rst_ni,
      .advance_i(step && (mode_i == TxTrain || mode_i == TxPrbs)),
      .prbs31_i(prbs31_lanes),
      .word_o(prbs_words[l*WORD_BITS +: WORD_BITS])
    );
  end

  // Word source
  logic [DQ_LANES*WORD_BITS-1:0] source_dq;
  logic [WORD_BITS-1:0] source_dbi;
  logic mission;

  assign mission = (mode_i == TxPrbs) || (mode_i == TxUser);

  always_comb begin
    source_dq = '0;
    source_dbi = '0;
    unique case (mode_i)
      TxTrain: begin
        source_dq = prbs_words[DQ_LANES*WORD_BITS-1:0];
        source_dbi = prbs_words[DBI_LANE*WORD_BITS +: WORD_BITS];
      end
      TxAlign: begin
        source_dq = {DQ_LANES{ALIGN_WORD}};
        source_dbi = ALIGN_WORD;
      end
      TxPrbs: source_dq = prbs_words[DQ_LANES*WORD_BITS-1:0];
      TxUser: source_dq = word_i;
      default: ;
    endcase
  end

  // DBI-AC encoder
  // Training and alignment words bypass the encoder, so it stays quiet outside mission modes
  logic [DQ_LANES*WORD_BITS-1:0] coded_dq, raw_dq_q;
  logic [WORD_BITS-1:0] coded_dbi, raw_dbi_q;
  logic mission_q;

  brolane_dbi_enc #(
    .DQ(DQ_LANES),
    .WIDTH(WORD_BITS)
  ) u_dbi_enc (
    .clk_i,
    .rst_ni,
    .valid_i(step),
    .enable_i(dbi_en_i && mission),
    .data_i(mission ? source_dq : '0),
    .data_o(coded_dq),
    .dbi_o(coded_dbi)
  );

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      raw_dq_q <= '0;
      raw_dbi_q <= '0;
      mission_q <= 1'b0;
    end else if (step) begin
      raw_dq_q <= source_dq;
      raw_dbi_q <= source_dbi;
      mission_q <= mission;
    end
  end

  // 16:8 serializer
  logic [LANES*WORD_BITS-1:0] coded;
  logic [LANES*SER_BITS-1:0] high_q;

  assign coded = mission_q ? {coded_dbi, coded_dq} : {raw_dbi_q, raw_dq_q};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      data_o <= '0;
      high_q <= '0;
    end else if (step) begin
      for (int l = 0; l < LANES; l++) begin
        data_o[l*SER_BITS +: SER_BITS] <= coded[l*WORD_BITS +: SER_BITS];
        high_q[l*SER_BITS +: SER_BITS] <= coded[l*WORD_BITS + SER_BITS +: SER_BITS];
      end
    end else begin
      data_o <= high_q;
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
