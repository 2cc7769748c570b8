// Transmit side on tx_clk: word sources, DBI-AC encoder, 16:8 serializer and the strobe pair.
// A word moves one stage on every other tx_clk edge (generator, encoder, serializer), and the
// serializer sends its low byte on that edge and its high byte on the next.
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

  // Strobe waits this many tx_clk cycles (64 UI) at 0 after it is enabled
  localparam int StrobeQuiet = 8;

  // Word strobe. Each group of registers gets its own copy, because one copy would drive about
  // 1,500 enables; every copy toggles on its own output, so synthesis keeps them apart.
  localparam int EncoderCopies = 5;
  localparam int StepCopies = 3 + EncoderCopies;

  logic [StepCopies-1:0] phase_q;
  logic step;
  logic [1:0] step_lanes;

  assign step = phase_q[0];
  assign step_lanes = phase_q[2:1];
  assign ready_o = step;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q <= '0;
    end else begin
      phase_q <= ~phase_q;
    end
  end

  // Mode and its decodes, registered so that the word paths start from flops of their own
  tx_mode_e mode_q;
  logic prbs31_lanes, advance_q, mission;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      mode_q <= TxIdle;
      prbs31_lanes <= 1'b0;
      advance_q <= 1'b0;
      mission <= 1'b0;
    end else begin
      mode_q <= mode_i;
      prbs31_lanes <= prbs31_i && (mode_i != TxTrain);
      advance_q <= (mode_i == TxTrain) || (mode_i == TxPrbs);
      mission <= (mode_i == TxPrbs) || (mode_i == TxUser);
    end
  end

  // Generators, one a lane
  logic [LANES*WORD_BITS-1:0] prbs_words;

  for (genvar l = 0; l < LANES; l++) begin : gen_prbs
    brolane_prbs_gen #(
      .WIDTH(WORD_BITS),
      .SEED(31'h2A5C_3E01 ^ (31'(l) * 31'h0101_0133))
    ) u_prbs_gen (
      .clk_i,
      .rst_ni,
      .advance_i(step_lanes[l % 2] && advance_q),
      .prbs31_i(prbs31_lanes),
      .word_o(prbs_words[l*WORD_BITS +: WORD_BITS])
    );
  end

  // Word source
  logic [DQ_LANES*WORD_BITS-1:0] source_dq;
  logic [WORD_BITS-1:0] source_dbi;

  always_comb begin
    source_dq = '0;
    source_dbi = '0;
    unique case (mode_q)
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

  // DBI-AC encoder. Every word goes through it, and only mission words may be inverted; the
  // DBI lane's own word and the mode follow the encoder's five stages beside it.
  localparam int EncoderStages = 5;

  logic [DQ_LANES*WORD_BITS-1:0] coded_dq;
  logic [WORD_BITS-1:0] coded_dbi;
  logic [WORD_BITS-1:0] raw_dbi_q [EncoderStages];
  logic [EncoderStages-1:0] mission_q;

  brolane_dbi_enc #(
    .DQ(DQ_LANES),
    .WIDTH(WORD_BITS),
    .VALID_COPIES(EncoderCopies)
  ) u_dbi_enc (
    .clk_i,
    .rst_ni,
    .valid_i(phase_q[StepCopies-1:3]),
    .enable_i(dbi_en_i && mission),
    .data_i(source_dq),
    .data_o(coded_dq),
    .dbi_o(coded_dbi)
  );

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int s = 0; s < EncoderStages; s++) begin
        raw_dbi_q[s] <= '0;
      end
      mission_q <= '0;
    end else if (step_lanes[1]) begin
      raw_dbi_q[0] <= source_dbi;
      for (int s = 1; s < EncoderStages; s++) begin
        raw_dbi_q[s] <= raw_dbi_q[s-1];
      end
      mission_q <= {mission_q[EncoderStages-2:0], mission};
    end
  end

  // 16:8 serializer
  logic [LANES*WORD_BITS-1:0] coded;
  logic [LANES*SER_BITS-1:0] high_q;

  assign coded = {mission_q[EncoderStages-1] ? coded_dbi : raw_dbi_q[EncoderStages-1], coded_dq};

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
