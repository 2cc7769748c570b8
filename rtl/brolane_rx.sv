// Receive side. rx_clk only registers each lane's byte and the byte before it, and every
// rx_word_clk edge takes that pair as the newest word of a short history. Bit slip, alignment,
// DBI-AC decoder, PRBS checkers and the measurement for strobe training all run on the word
// clock. Each sampler's stream (the even bit positions of a byte come from the odd sampler) is
// a PRBS7 on its own, so the measurement needs no alignment.
module brolane_rx
  import brolane_pkg::*;
#(
  parameter int MEASURE_WORDS = 8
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

  localparam int Matches = 4;

  // A lane takes its word from the oldest 31 bits at slips 0 to 15, and a lane moved up by one
  // word from 16 bits further on at slips 0 to 7 only, so 23 bits are kept behind the newest
  // word.
  localparam int OldBits = 23;
  localparam int WindowBits = WORD_BITS + OldBits;

  // Byte pair on rx_clk. It holds data only and is flushed within two cycles, so rst_ni has
  // nothing to reset.
  logic [LANES*SER_BITS-1:0] byte_q, first_q;

  always_ff @(posedge clk_i) begin
    byte_q <= data_i;
    first_q <= byte_q;
  end

  // Word register and history
  logic [LANES*WORD_BITS-1:0] word_in_q;
  logic [LANES*OldBits-1:0] old_q;

  always_ff @(posedge word_clk_i) begin
    for (int l = 0; l < LANES; l++) begin
      word_in_q[l*WORD_BITS +: WORD_BITS] <=
        {byte_q[l*SER_BITS +: SER_BITS], first_q[l*SER_BITS +: SER_BITS]};
      old_q[l*OldBits +: OldBits] <=
        {word_in_q[l*WORD_BITS +: WORD_BITS], old_q[l*OldBits + WORD_BITS +: OldBits - WORD_BITS]};
    end
  end

  // Word count for the alive toggle (every 4 words) and the slip pace
  logic [2:0] pace_q;
  logic slip_turn;

  always_ff @(posedge word_clk_i or negedge word_rst_ni) begin
    if (!word_rst_ni) begin
      pace_q <= '0;
    end else begin
      pace_q <= pace_q + 1'b1;
    end
  end

  assign alive_o = pace_q[2];
  assign slip_turn = (pace_q[1:0] == '0);

  // Per-sampler PRBS7 check of the newest word: a sampler's bit n must equal the XOR of its
  // bits n-6 and n-7, which lie 12 and 14 positions back in the lane's stream.
  logic [LANES-1:0] wrong_even, wrong_odd;

  always_comb begin
    for (int l = 0; l < LANES; l++) begin
      logic [2*WORD_BITS-1:0] recent;
      logic [WORD_BITS-1:0] wrong;
      recent = {word_in_q[l*WORD_BITS +: WORD_BITS], old_q[l*OldBits + OldBits - WORD_BITS +: WORD_BITS]};
      wrong = recent[2*WORD_BITS-1:WORD_BITS] ^ recent[2*WORD_BITS-13:4] ^ recent[2*WORD_BITS-15:2];
      wrong_odd[l] = |(wrong & {(WORD_BITS/2){2'b01}});
      wrong_even[l] = |(wrong & {(WORD_BITS/2){2'b10}});
    end
  end

  // Measurement over MEASURE_WORDS words. The fail bits are read in pclk once the acknowledge
  // has toggled, so they can collect the result in place.
  logic measure_seen_q, measuring_q;
  logic [$clog2(MEASURE_WORDS)-1:0] measure_count_q;

  always_ff @(posedge word_clk_i or negedge word_rst_ni) begin
    if (!word_rst_ni) begin
      measure_seen_q <= 1'b0;
      measuring_q <= 1'b0;
      measure_count_q <= '0;
      fail_even_o <= '0;
      fail_odd_o <= '0;
      measure_ack_o <= 1'b0;
    end else begin
      measure_seen_q <= measure_toggle_i;
      if (measure_toggle_i != measure_seen_q) begin
        measuring_q <= 1'b1;
        measure_count_q <= '0;
        fail_even_o <= '0;
        fail_odd_o <= '0;
      end else if (measuring_q) begin
        fail_even_o <= fail_even_o | wrong_even;
        fail_odd_o <= fail_odd_o | wrong_odd;
        measure_count_q <= measure_count_q + 1'b1;
        if (measure_count_q == ($clog2(MEASURE_WORDS))'(MEASURE_WORDS - 1)) begin
          measuring_q <= 1'b0;
          measure_ack_o <= ~measure_ack_o;
        end
      end
    end
  end

  // Bit slip. A lane takes the word at slip 0 to 15 from the oldest kept bit, or one word
  // later when it has been moved. The shifter is written out stage by stage, each stage only
  // as wide as the stages after it need.
  logic [LANES*4-1:0] slip_q;
  logic [LANES-1:0] moved_q;
  logic [LANES*WORD_BITS-1:0] slipped;

  always_comb begin
    for (int l = 0; l < LANES; l++) begin
      logic [WindowBits-1:0] window;
      logic [3:0] slip;
      logic [WORD_BITS+14:0] span;
      logic [WORD_BITS+6:0] by8;
      logic [WORD_BITS+2:0] by4;
      logic [WORD_BITS:0] by2;
      window = {word_in_q[l*WORD_BITS +: WORD_BITS], old_q[l*OldBits +: OldBits]};
      slip = slip_q[l*4 +: 4];
      span = window[WORD_BITS+14:0];
      if (moved_q[l]) span[OldBits-1:0] = window[WindowBits-1:WORD_BITS];
      by8 = slip[3] ? span[WORD_BITS+14:8] : span[WORD_BITS+6:0];
      by4 = slip[2] ? by8[WORD_BITS+6:4] : by8[WORD_BITS+2:0];
      by2 = slip[1] ? by4[WORD_BITS+2:2] : by4[WORD_BITS:0];
      slipped[l*WORD_BITS +: WORD_BITS] = slip[0] ? by2[WORD_BITS:1] : by2[WORD_BITS-1:0];
    end
  end

  // Word alignment on the alignment word, lane by lane. Slips are paced at one in four words,
  // and a lane that is matching compares every word. The pace sets the length of the step
  // (about four words a slip), which the bench's align time-out case needs to exceed 16 pclk
  // cycles. The compare is registered, so a lane acts on the word before, which after a slip
  // was already taken at the new slip.
  logic align_busy_q, align_seen_q;
  logic [LANES-1:0] found_q, locked_q;
  logic [LANES*2-1:0] match_q;
  logic [LANES-1:0] low_side, high_side;
  logic wraps;

  // Lanes that straddle the word boundary (slips near 0 and near 15) are moved, so that every
  // lane takes the same word when the lane skew is under four bits.
  always_comb begin
    for (int l = 0; l < LANES; l++) begin
      low_side[l] = align_mask_i[l] && (slip_q[l*4 +: 4] < 4'd4);
      high_side[l] = align_mask_i[l] && (slip_q[l*4 +: 4] >= 4'd12);
    end
    wraps = |low_side && |high_side;
  end

  always_ff @(posedge word_clk_i) begin
    for (int l = 0; l < LANES; l++) begin
      found_q[l] <= (slipped[l*WORD_BITS +: WORD_BITS] == ALIGN_WORD);
    end
  end

  always_ff @(posedge word_clk_i or negedge word_rst_ni) begin
    if (!word_rst_ni) begin
      align_busy_q <= 1'b0;
      align_seen_q <= 1'b0;
      locked_q <= '0;
      match_q <= '0;
      slip_q <= '0;
      moved_q <= '0;
      align_ack_o <= 1'b0;
      aligned_o <= '0;
    end else begin
      align_seen_q <= align_toggle_i;

      if (align_toggle_i != align_seen_q) begin
        align_busy_q <= 1'b1;
        locked_q <= '0;
        match_q <= '0;
        moved_q <= '0;
      end else if (align_busy_q) begin
        if ((locked_q | ~align_mask_i) == '1) begin
          align_busy_q <= 1'b0;
          align_ack_o <= ~align_ack_o;
          aligned_o <= locked_q & align_mask_i;
          if (wraps) begin
            for (int l = 0; l < LANES; l++) begin
              moved_q[l] <= align_mask_i[l] && !slip_q[l*4 + 3];
            end
          end
        end else begin
          for (int l = 0; l < LANES; l++) begin
            if (align_mask_i[l] && !locked_q[l] && (slip_turn || match_q[l*2 +: 2] != '0)) begin
              if (found_q[l]) begin
                match_q[l*2 +: 2] <= match_q[l*2 +: 2] + 1'b1;
                if (match_q[l*2 +: 2] == 2'(Matches - 1)) begin
                  locked_q[l] <= 1'b1;
                end
              end else begin
                match_q[l*2 +: 2] <= '0;
                slip_q[l*4 +: 4] <= slip_q[l*4 +: 4] + 1'b1;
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
    .clk_i(word_clk_i),
    .rst_ni(word_rst_ni),
    .valid_i(check_en_i),
    .enable_i(dbi_en_i),
    .data_i(slipped[DQ_LANES*WORD_BITS-1:0]),
    .dbi_i(slipped[DBI_LANE*WORD_BITS +: WORD_BITS]),
    .valid_o(decoded_valid),
    .data_o(decoded)
  );

  assign word_o = decoded;
  assign word_valid_o = decoded_valid;

  // PRBS checkers, held off after a restart, an alignment or a driver code change
  logic restart_seen_q, clear_seen_q, align_done_seen_q;
  logic restart, clear;
  logic [DQ_LANES-1:0] locked_lanes;

  always_ff @(posedge word_clk_i or negedge word_rst_ni) begin
    if (!word_rst_ni) begin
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
      .clk_i(word_clk_i),
      .rst_ni(word_rst_ni),
      .valid_i(decoded_valid),
      .word_i(decoded[l*WORD_BITS +: WORD_BITS]),
      .prbs31_i,
      .restart_i(restart),
      .clear_i(clear),
      .locked_o(locked_lanes[l]),
      .errors_o(errors_o[l*32 +: 32])
    );
  end

  // Words are counted a word late, in step with the checkers' error counts. The count stops at
  // all ones, found from a register of its upper 31 bits one word late, which is exact because
  // the count steps by one.
  logic counted_q, words_high_full_q;
  logic words_full;

  always_ff @(posedge word_clk_i) begin
    words_high_full_q <= &words_o[31:1];
  end

  assign words_full = words_high_full_q && words_o[0];

  always_ff @(posedge word_clk_i or negedge word_rst_ni) begin
    if (!word_rst_ni) begin
      counted_q <= 1'b0;
    end else begin
      counted_q <= decoded_valid && !restart && locked_lanes[0] && !clear;
    end
  end

  // Cleared on the clock, also while the domain's reset is held, like the error counters
  always_ff @(posedge word_clk_i) begin
    if (!word_rst_ni || clear) begin
      words_o <= '0;
    end else if (counted_q && !words_full) begin
      words_o <= words_o + 1'b1;
    end
  end

endmodule
