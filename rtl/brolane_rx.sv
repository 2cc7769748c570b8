// Receive side on rx_clk: 8:16 deserializer with bit slip, word alignment, DBI-AC decoder,
// PRBS checkers, and the per-sampler measurement that strobe training asks for.
// Even bit positions of a received byte come from the odd (ck_b) sampler and odd positions
// from the even (ck) sampler. Each sampler's stream is a PRBS7 on its own, because every
// other bit of an m-sequence is the same m-sequence, so training checks it without alignment.
module brolane_rx
  import brolane_pkg::*;
#(
  parameter int MEASURE_CYCLES = 16
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic word_clk_i,
  input  logic word_rst_ni,
  input  logic [LANES*SER_BITS-1:0] data_i,

  // Training measurement
  input  logic measure_toggle_i,
  output logic measure_ack_o,
  output logic [LANES-1:0] fail_even_o,
  output logic [LANES-1:0] fail_odd_o,

  // Word alignment
  input  logic align_toggle_i,
  input  logic [LANES-1:0] align_mask_i,
  output logic align_ack_o,
  output logic [LANES-1:0] aligned_o,

  // Decoder and checkers
  input  logic check_en_i,
  input  logic prbs31_i,
  input  logic dbi_en_i,
  input  logic restart_toggle_i,
  input  logic clear_toggle_i,
  output logic [DQ_LANES*32-1:0] errors_o,
  output logic [31:0] words_o,
  output logic [DQ_LANES*WORD_BITS-1:0] word_o,
  output logic word_valid_o,

  output logic alive_o
);

  localparam int HistBits = 6 * SER_BITS;
  localparam int SlipWait = 3;
  localparam int Matches = 4;

  // Input register and word phase
  logic [LANES*SER_BITS-1:0] data_q;
  logic phase_q;
  logic [3:0] alive_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      data_q <= '0;
      phase_q <= 1'b0;
      alive_q <= '0;
    end else begin
      data_q <= data_i;
      phase_q <= ~phase_q;
      alive_q <= alive_q + 1'b1;
    end
  end

  assign alive_o = alive_q[3];

  // Per-sampler PRBS7 checks, fed only while a measurement runs
  logic [LANES*SER_BITS-1:0] train_data_q;
  logic [LANES*14-1:0] sampler_hist_q, sampler_hist_d;
  logic [LANES-1:0] wrong_even, wrong_odd;

  always_comb begin
    sampler_hist_d = sampler_hist_q;
    wrong_even = '0;
    wrong_odd = '0;
    for (int l = 0; l < LANES; l++) begin
      for (int s = 0; s < 2; s++) begin
        logic [6:0] hist;
        hist = sampler_hist_q[l*14 + s*7 +: 7];
        for (int j = 0; j < SER_BITS / 2; j++) begin
          logic bit_in;
          bit_in = train_data_q[l*SER_BITS + 2*j + s];
          if (bit_in != (hist[5] ^ hist[6])) begin
            if (s == 0) wrong_odd[l] = 1'b1;
            else wrong_even[l] = 1'b1;
          end
          hist = {hist[5:0], bit_in};
        end
        sampler_hist_d[l*14 + s*7 +: 7] = hist;
      end
    end
  end

  // Measurement: three cycles to refill the histories, then count
  typedef enum logic [1:0] {
    MeasIdle,
    MeasPrime,
    MeasCount
  } meas_e;

  meas_e meas_q;
  logic measure_seen_q;
  logic [$clog2(MEASURE_CYCLES+1)-1:0] meas_count_q;
  logic [LANES-1:0] acc_even_q, acc_odd_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      train_data_q <= '0;
      sampler_hist_q <= '0;
      meas_q <= MeasIdle;
      measure_seen_q <= 1'b0;
      meas_count_q <= '0;
      acc_even_q <= '0;
      acc_odd_q <= '0;
      fail_even_o <= '0;
      fail_odd_o <= '0;
      measure_ack_o <= 1'b0;
    end else begin
      if (meas_q != MeasIdle) begin
        train_data_q <= data_q;
        sampler_hist_q <= sampler_hist_d;
      end
      measure_seen_q <= measure_toggle_i;

      unique case (meas_q)
        MeasIdle: begin
          if (measure_toggle_i != measure_seen_q) begin
            meas_q <= MeasPrime;
            meas_count_q <= 2;
          end
        end
        MeasPrime: begin
          if (meas_count_q == '0) begin
            meas_q <= MeasCount;
            meas_count_q <= ($clog2(MEASURE_CYCLES+1))'(MEASURE_CYCLES - 1);
            acc_even_q <= '0;
            acc_odd_q <= '0;
          end else begin
            meas_count_q <= meas_count_q - 1'b1;
          end
        end
        MeasCount: begin
          acc_even_q <= acc_even_q | wrong_even;
          acc_odd_q <= acc_odd_q | wrong_odd;
          if (meas_count_q == '0) begin
            meas_q <= MeasIdle;
            fail_even_o <= acc_even_q | wrong_even;
            fail_odd_o <= acc_odd_q | wrong_odd;
            measure_ack_o <= ~measure_ack_o;
          end else begin
            meas_count_q <= meas_count_q - 1'b1;
          end
        end
        default: meas_q <= MeasIdle;
      endcase
    end
  end

  // 8:16 deserializer with bit slip
  logic [LANES*HistBits-1:0] hist_q;
  logic [LANES*5-1:0] offset_q;
  logic [LANES*WORD_BITS-1:0] word_q;
  logic word_valid_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hist_q <= '0;
      word_q <= '0;
      word_valid_q <= 1'b0;
    end else begin
      for (int l = 0; l < LANES; l++) begin
        hist_q[l*HistBits +: HistBits] <=
          {data_q[l*SER_BITS +: SER_BITS], hist_q[l*HistBits + SER_BITS +: HistBits - SER_BITS]};
      end
      word_valid_q <= phase_q;
      if (phase_q) begin
        for (int l = 0; l < LANES; l++) begin
          word_q[l*WORD_BITS +: WORD_BITS] <= hist_q[l*HistBits + offset_q[l*5 +: 5] +: WORD_BITS];
        end
      end
    end
  end

  // Word alignment on the alignment word, lane by lane
  logic align_busy_q, align_seen_q;
  logic [LANES-1:0] locked_q;
  logic [LANES*3-1:0] match_q, wait_q;
  logic [LANES-1:0] low_side, high_side;
  logic wraps;

  // Offsets that straddle the word boundary are moved up by one word, so that every lane
  // takes the same word when the lane skew is under four bits.
  always_comb begin
    for (int l = 0; l < LANES; l++) begin
      low_side[l] = align_mask_i[l] && (offset_q[l*5 +: 5] < 5'd4);
      high_side[l] = align_mask_i[l] && (offset_q[l*5 +: 5] >= 5'd12);
    end
    wraps = |low_side && |high_side;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      align_busy_q <= 1'b0;
      align_seen_q <= 1'b0;
      locked_q <= '0;
      match_q <= '0;
      wait_q <= '0;
      offset_q <= '0;
      align_ack_o <= 1'b0;
      aligned_o <= '0;
    end else begin
      align_seen_q <= align_toggle_i;

      if (align_toggle_i != align_seen_q) begin
        align_busy_q <= 1'b1;
        locked_q <= '0;
        match_q <= '0;
        wait_q <= {LANES{3'(SlipWait)}};
        for (int l = 0; l < LANES; l++) begin
          offset_q[l*5 + 4] <= 1'b0;
        end
      end else if (align_busy_q) begin
        if ((locked_q | ~align_mask_i) == '1) begin
          align_busy_q <= 1'b0;
          align_ack_o <= ~align_ack_o;
          aligned_o <= locked_q & align_mask_i;
          if (wraps) begin
            for (int l = 0; l < LANES; l++) begin
              if (align_mask_i[l] && offset_q[l*5 +: 5] < 5'd8) begin
                offset_q[l*5 + 4] <= 1'b1;
              end
            end
          end
        end else if (word_valid_q) begin
          for (int l = 0; l < LANES; l++) begin
            if (align_mask_i[l] && !locked_q[l]) begin
              if (wait_q[l*3 +: 3] != '0) begin
                wait_q[l*3 +: 3] <= wait_q[l*3 +: 3] - 1'b1;
              end else if (word_q[l*WORD_BITS +: WORD_BITS] == ALIGN_WORD) begin
                match_q[l*3 +: 3] <= match_q[l*3 +: 3] + 1'b1;
                if (match_q[l*3 +: 3] == 3'(Matches - 1)) begin
                  locked_q[l] <= 1'b1;
                end
              end else begin
                match_q[l*3 +: 3] <= '0;
                wait_q[l*3 +: 3] <= 3'(SlipWait);
                offset_q[l*5 +: 5] <= {1'b0, offset_q[l*5 +: 4] + 1'b1};
              end
            end
          end
        end
      end
    end
  end

  // DBI-AC decoder
  logic [DQ_LANES*WORD_BITS-1:0] decoded;
  logic decoded_valid;

  brolane_dbi_dec #(
    .DQ(DQ_LANES),
    .WIDTH(WORD_BITS)
  ) u_dbi_dec (
    .clk_i,
    .rst_ni,
    .valid_i(word_valid_q && check_en_i),
    .enable_i(dbi_en_i),
    .data_i(word_q[DQ_LANES*WORD_BITS-1:0]),
    .dbi_i(word_q[DBI_LANE*WORD_BITS +: WORD_BITS]),
    .valid_o(decoded_valid),
    .data_o(decoded)
  );

  assign word_o = decoded;
  assign word_valid_o = decoded_valid;

  // PRBS checkers, held off after a restart, an alignment or a driver code change
  logic restart_seen_q, clear_seen_q, align_done_seen_q;
  logic restart, clear;
  logic [DQ_LANES-1:0] locked_lanes;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      restart_seen_q <= 1'b0;
      clear_seen_q <= 1'b0;
      align_done_seen_q <= 1'b0;
    end else begin
      restart_seen_q <= restart_toggle_i;
      clear_seen_q <= clear_toggle_i;
      align_done_seen_q <= align_ack_o;
    end
  end

  assign restart = !check_en_i || (restart_toggle_i != restart_seen_q) ||
                   (align_ack_o != align_done_seen_q);
  assign clear = (clear_toggle_i != clear_seen_q);

  for (genvar l = 0; l < DQ_LANES; l++) begin : gen_check
    brolane_prbs_check #(
      .WIDTH(WORD_BITS),
      .HOLDOFF(HOLDOFF_WORDS)
    ) u_prbs_check (
      .clk_i,
      .rst_ni,
      .valid_i(decoded_valid),
      .word_i(decoded[l*WORD_BITS +: WORD_BITS]),
      .prbs31_i,
      .restart_i(restart),
      .clear_i(clear),
      .locked_o(locked_lanes[l]),
      .errors_o(errors_o[l*32 +: 32])
    );
  end

  // Words are counted two cycles late, in step with the checkers' error counts. Each bit of
  // the increment flips when every bit below it is one, found by a Kogge-Stone prefix so that
  // synthesis does not chain it.
  logic [1:0] counted_q;
  logic [31:0] words_next;

  always_comb begin
    logic [31:0] ones;
    ones = words_o;
    for (int span = 1; span < 32; span *= 2) begin
      logic [31:0] previous;
      previous = ones;
      for (int i = span; i < 32; i++) begin
        ones[i] = previous[i] & previous[i - span];
      end
    end
    words_next = words_o ^ {ones[30:0], 1'b1};
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      counted_q <= '0;
      words_o <= '0;
    end else begin
      counted_q <= {counted_q[0] && !clear, decoded_valid && !restart && locked_lanes[0] && !clear};
      if (clear) begin
        words_o <= '0;
      end else if (counted_q[1] && words_o != '1) begin
        words_o <= words_next;
      end
    end
  end

endmodule
