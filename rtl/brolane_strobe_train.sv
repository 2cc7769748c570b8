// Strobe-centring training on pclk.
// We sweep the delay code over every code, one step at a time, and record which codes pass
// for the even (ck) and odd (ck_b) samplers of every lane. Two sweeps at different duty trims
// give the slope of the trimmed sampler's window against dtrim, from which the trim that puts
// the even and odd window centres together is chosen; a third sweep at that trim gives the
// windows, and the code walks to the centre of the widest window that every unflagged lane
// passes on both samplers. A lane with no window on either sampler is flagged and left out.
module brolane_strobe_train
  import brolane_pkg::*;
#(
  parameter int SETTLE_CYCLES = 4,
  parameter int STEP_CYCLES = 2
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic start_i,
  input  logic override_i,
  input  logic [DELAY_BITS-1:0] override_code_i,
  input  logic [DTRIM_BITS-1:0] override_dtrim_i,
  input  logic trim_even_i,

  output logic measure_toggle_o,
  input  logic measure_ack_i,
  input  logic [LANES-1:0] fail_even_i,
  input  logic [LANES-1:0] fail_odd_i,

  output logic [DELAY_BITS-1:0] delay_code_o,
  output logic [DTRIM_BITS-1:0] dtrim_o,

  output logic [LANES*DELAY_BITS-1:0] even_start_o,
  output logic [LANES*DELAY_BITS-1:0] even_end_o,
  output logic [LANES*DELAY_BITS-1:0] odd_start_o,
  output logic [LANES*DELAY_BITS-1:0] odd_end_o,
  output logic [LANES-1:0] even_valid_o,
  output logic [LANES-1:0] odd_valid_o,
  output logic [LANES-1:0] flags_o,
  output logic signed [8:0] offset_before_o,
  output logic signed [8:0] offset_after_o,

  output logic busy_o,
  output logic done_o,
  output logic no_window_o
);

  localparam int Codes = DELAY_CODES;
  localparam int LastCode = DELAY_CODES - 1;
  localparam int W = DELAY_BITS;
  localparam int TrialStep = DTRIM_MID / 2;

  typedef enum logic [3:0] {
    TrIdle,
    TrWalk,
    TrSettle,
    TrMeasure,
    TrAnalyse,
    TrDecide,
    TrFit,
    TrFinish
  } state_e;

  typedef enum logic [1:0] {
    PassLanes,
    PassFlags,
    PassCommon,
    PassTrimmed
  } pass_e;

  state_e state_q, next_after_walk_q;
  pass_e pass_q;
  logic [1:0] sweep_q;
  logic sweep_up_q;
  logic [W-1:0] walk_code_q;
  logic [DTRIM_BITS-1:0] walk_dtrim_q;
  logic [$clog2(SETTLE_CYCLES+STEP_CYCLES+1)-1:0] wait_q;
  logic ack_seen_q;
  logic [W-1:0] index_q;

  // Pass maps, one bit a lane and code
  logic [LANES*Codes-1:0] pass_even_q, pass_odd_q;

  // Widest run of every lane and sampler
  logic [LANES*W-1:0] run_start_even_q, run_len_even_q, best_start_even_q, best_len_even_q;
  logic [LANES*W-1:0] run_start_odd_q, run_len_odd_q, best_start_odd_q, best_len_odd_q;

  // Common runs: every whole run of the untrimmed sampler, the widest of both samplers, and the
  // trimmed run nearest to any untrimmed one. The duty error is under half a UI, so the nearest
  // pair is one eye seen by both samplers.
  localparam int MaxRuns = 8;
  logic [W-1:0] untrim_run_start_q, untrim_run_len_q;
  logic [MaxRuns*9-1:0] untrim_sums_q;
  logic [$clog2(MaxRuns+1)-1:0] untrim_count_q;
  logic [8:0] pair_untrim_sum_q;
  logic [W-1:0] both_run_start_q, both_run_len_q, both_start_q, both_len_q;
  logic [W-1:0] trim_run_start_q, trim_run_len_q;
  logic [8:0] trim_sum_q, trim_distance_q;
  logic trim_found_q;

  // Offsets of the trimmed centre from the untrimmed one, in half codes
  logic signed [9:0] offset_first_q;
  logic [DTRIM_BITS-1:0] trial_dtrim_q, fit_k_q, best_k_q;
  logic signed [15:0] fit_e_q, fit_step_q;
  logic [15:0] best_abs_q;

  // Bits of the maps at the analysis index, with a closing zero after the last code. A run that
  // reaches code 0 or the last code is never chosen, because its centre is unknown.
  logic [LANES-1:0] bit_even, bit_odd;
  logic at_end;

  assign at_end = (index_q == W'(Codes));
  logic common_untrim, common_trim, common_both;

  always_comb begin
    for (int l = 0; l < LANES; l++) begin
      bit_even[l] = (index_q < W'(Codes)) ? pass_even_q[l*Codes + index_q] : 1'b0;
      bit_odd[l] = (index_q < W'(Codes)) ? pass_odd_q[l*Codes + index_q] : 1'b0;
    end
    common_untrim = (index_q < W'(Codes));
    common_trim = (index_q < W'(Codes));
    for (int l = 0; l < LANES; l++) begin
      if (!flags_o[l]) begin
        common_untrim &= trim_even_i ? bit_odd[l] : bit_even[l];
        common_trim &= trim_even_i ? bit_even[l] : bit_odd[l];
      end
    end
    common_both = common_untrim && common_trim;
  end

  // Centres are kept as start + end, in half codes. A closing trimmed run is compared with
  // every untrimmed run. The nearest is found by a tree of pairwise choices, which keeps the
  // lower run on a tie, so the result is the first nearest run, as a scan in order would give.
  logic [8:0] untrim_closing_sum, closing_sum, closing_distance, closing_partner;
  always_comb begin
    logic [8:0] distances [MaxRuns];
    logic [8:0] partners [MaxRuns];
    untrim_closing_sum = 9'(2 * untrim_run_start_q) + 9'(untrim_run_len_q) - 9'd1;
    closing_sum = 9'(2 * trim_run_start_q) + 9'(trim_run_len_q) - 9'd1;
    for (int r = 0; r < MaxRuns; r++) begin
      logic [8:0] partner;
      partner = untrim_sums_q[r*9 +: 9];
      if (r < untrim_count_q) begin
        distances[r] = (closing_sum > partner) ? closing_sum - partner : partner - closing_sum;
        partners[r] = partner;
      end else begin
        distances[r] = '1;
        partners[r] = '0;
      end
    end
    for (int span = 1; span < MaxRuns; span *= 2) begin
      for (int r = 0; r + span < MaxRuns; r += 2 * span) begin
        if (distances[r + span] < distances[r]) begin
          distances[r] = distances[r + span];
          partners[r] = partners[r + span];
        end
      end
    end
    closing_distance = distances[0];
    closing_partner = partners[0];
  end

  // Fit of the trim: minimise |a + (k - mid) b| over k
  logic [15:0] fit_abs;
  assign fit_abs = (fit_e_q < 0) ? 16'(-fit_e_q) : 16'(fit_e_q);

  logic signed [9:0] offset_now;
  assign offset_now = $signed({1'b0, trim_sum_q}) - $signed({1'b0, pair_untrim_sum_q});

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= TrIdle;
      next_after_walk_q <= TrIdle;
      pass_q <= PassLanes;
      sweep_q <= '0;
      sweep_up_q <= 1'b1;
      walk_code_q <= '0;
      walk_dtrim_q <= DTRIM_BITS'(DTRIM_MID);
      wait_q <= '0;
      ack_seen_q <= 1'b0;
      index_q <= '0;
      pass_even_q <= '0;
      pass_odd_q <= '0;
      run_start_even_q <= '0;
      run_len_even_q <= '0;
      best_start_even_q <= '0;
      best_len_even_q <= '0;
      run_start_odd_q <= '0;
      run_len_odd_q <= '0;
      best_start_odd_q <= '0;
      best_len_odd_q <= '0;
      untrim_run_start_q <= '0;
      untrim_run_len_q <= '0;
      untrim_sums_q <= '0;
      untrim_count_q <= '0;
      pair_untrim_sum_q <= '0;
      both_run_start_q <= '0;
      both_run_len_q <= '0;
      both_start_q <= '0;
      both_len_q <= '0;
      trim_run_start_q <= '0;
      trim_run_len_q <= '0;
      trim_sum_q <= '0;
      trim_distance_q <= '1;
      trim_found_q <= 1'b0;
      offset_first_q <= '0;
      trial_dtrim_q <= DTRIM_BITS'(DTRIM_MID);
      fit_k_q <= '0;
      best_k_q <= DTRIM_BITS'(DTRIM_MID);
      fit_e_q <= '0;
      fit_step_q <= '0;
      best_abs_q <= '1;
      measure_toggle_o <= 1'b0;
      delay_code_o <= '0;
      dtrim_o <= DTRIM_BITS'(DTRIM_MID);
      even_start_o <= '0;
      even_end_o <= '0;
      odd_start_o <= '0;
      odd_end_o <= '0;
      even_valid_o <= '0;
      odd_valid_o <= '0;
      flags_o <= '0;
      offset_before_o <= '0;
      offset_after_o <= '0;
      busy_o <= 1'b0;
      done_o <= 1'b0;
      no_window_o <= 1'b0;
    end else begin
      unique case (state_q)
        TrIdle: begin
          if (start_i) begin
            busy_o <= 1'b1;
            done_o <= 1'b0;
            no_window_o <= 1'b0;
            flags_o <= '0;
            wait_q <= '0;
            state_q <= TrWalk;
            if (override_i) begin
              walk_code_q <= (override_code_i > W'(LastCode)) ? W'(LastCode) : override_code_i;
              walk_dtrim_q <= override_dtrim_i;
              next_after_walk_q <= TrFinish;
            end else begin
              walk_code_q <= '0;
              walk_dtrim_q <= DTRIM_BITS'(DTRIM_MID);
              sweep_q <= 2'd1;
              sweep_up_q <= 1'b1;
              next_after_walk_q <= TrSettle;
            end
          end
        end

        // One step of code and trim at most every STEP_CYCLES cycles
        TrWalk: begin
          if (wait_q != '0) begin
            wait_q <= wait_q - 1'b1;
          end else if (delay_code_o != walk_code_q || dtrim_o != walk_dtrim_q) begin
            if (delay_code_o < walk_code_q) delay_code_o <= delay_code_o + 1'b1;
            else if (delay_code_o > walk_code_q) delay_code_o <= delay_code_o - 1'b1;
            if (dtrim_o < walk_dtrim_q) dtrim_o <= dtrim_o + 1'b1;
            else if (dtrim_o > walk_dtrim_q) dtrim_o <= dtrim_o - 1'b1;
            wait_q <= ($bits(wait_q))'(STEP_CYCLES - 1);
          end else begin
            state_q <= next_after_walk_q;
            wait_q <= ($bits(wait_q))'(SETTLE_CYCLES);
          end
        end

        TrSettle: begin
          if (wait_q != '0) begin
            wait_q <= wait_q - 1'b1;
          end else begin
            measure_toggle_o <= ~measure_toggle_o;
            ack_seen_q <= measure_ack_i;
            state_q <= TrMeasure;
          end
        end

        TrMeasure: begin
          if (measure_ack_i != ack_seen_q) begin
            for (int l = 0; l < LANES; l++) begin
              pass_even_q[l*Codes + delay_code_o] <= ~fail_even_i[l];
              pass_odd_q[l*Codes + delay_code_o] <= ~fail_odd_i[l];
            end
            if ((sweep_up_q && delay_code_o == W'(LastCode)) || (!sweep_up_q && delay_code_o == '0)) begin
              state_q <= TrAnalyse;
              pass_q <= PassLanes;
              index_q <= '0;
              run_len_even_q <= '0;
              run_len_odd_q <= '0;
              best_len_even_q <= '0;
              best_len_odd_q <= '0;
            end else begin
              delay_code_o <= sweep_up_q ? delay_code_o + 1'b1 : delay_code_o - 1'b1;
              wait_q <= ($bits(wait_q))'(SETTLE_CYCLES);
              state_q <= TrSettle;
            end
          end
        end

        TrAnalyse: begin
          unique case (pass_q)
            PassLanes: begin
              for (int l = 0; l < LANES; l++) begin
                if (bit_even[l]) begin
                  if (run_len_even_q[l*W +: W] == '0) run_start_even_q[l*W +: W] <= index_q;
                  run_len_even_q[l*W +: W] <= run_len_even_q[l*W +: W] + 1'b1;
                end else begin
                  if (run_len_even_q[l*W +: W] > best_len_even_q[l*W +: W] && run_start_even_q[l*W +: W] != '0 && !at_end) begin
                    best_len_even_q[l*W +: W] <= run_len_even_q[l*W +: W];
                    best_start_even_q[l*W +: W] <= run_start_even_q[l*W +: W];
                  end
                  run_len_even_q[l*W +: W] <= '0;
                end
                if (bit_odd[l]) begin
                  if (run_len_odd_q[l*W +: W] == '0) run_start_odd_q[l*W +: W] <= index_q;
                  run_len_odd_q[l*W +: W] <= run_len_odd_q[l*W +: W] + 1'b1;
                end else begin
                  if (run_len_odd_q[l*W +: W] > best_len_odd_q[l*W +: W] && run_start_odd_q[l*W +: W] != '0 && !at_end) begin
                    best_len_odd_q[l*W +: W] <= run_len_odd_q[l*W +: W];
                    best_start_odd_q[l*W +: W] <= run_start_odd_q[l*W +: W];
                  end
                  run_len_odd_q[l*W +: W] <= '0;
                end
              end
              if (index_q == W'(Codes)) begin
                pass_q <= PassFlags;
              end else begin
                index_q <= index_q + 1'b1;
              end
            end

            PassFlags: begin
              for (int l = 0; l < LANES; l++) begin
                flags_o[l] <= (best_len_even_q[l*W +: W] == '0) || (best_len_odd_q[l*W +: W] == '0);
                even_start_o[l*W +: W] <= best_start_even_q[l*W +: W];
                even_end_o[l*W +: W] <= best_start_even_q[l*W +: W] + best_len_even_q[l*W +: W] - 1'b1;
                even_valid_o[l] <= (best_len_even_q[l*W +: W] != '0);
                odd_start_o[l*W +: W] <= best_start_odd_q[l*W +: W];
                odd_end_o[l*W +: W] <= best_start_odd_q[l*W +: W] + best_len_odd_q[l*W +: W] - 1'b1;
                odd_valid_o[l] <= (best_len_odd_q[l*W +: W] != '0);
              end
              pass_q <= PassCommon;
              index_q <= '0;
              untrim_run_len_q <= '0;
              untrim_count_q <= '0;
              both_run_len_q <= '0;
              both_len_q <= '0;
            end

            PassCommon: begin
              if (common_untrim) begin
                if (untrim_run_len_q == '0) untrim_run_start_q <= index_q;
                untrim_run_len_q <= untrim_run_len_q + 1'b1;
              end else begin
                if (untrim_run_len_q != '0 && untrim_run_start_q != '0 && !at_end &&
                    untrim_count_q < ($bits(untrim_count_q))'(MaxRuns)) begin
                  untrim_sums_q[untrim_count_q*9 +: 9] <= untrim_closing_sum;
                  untrim_count_q <= untrim_count_q + 1'b1;
                end
                untrim_run_len_q <= '0;
              end
              if (common_both) begin
                if (both_run_len_q == '0) both_run_start_q <= index_q;
                both_run_len_q <= both_run_len_q + 1'b1;
              end else begin
                if (both_run_len_q > both_len_q && both_run_start_q != '0 && !at_end) begin
                  both_len_q <= both_run_len_q;
                  both_start_q <= both_run_start_q;
                end
                both_run_len_q <= '0;
              end
              if (index_q == W'(Codes)) begin
                pass_q <= PassTrimmed;
                index_q <= '0;
                trim_run_len_q <= '0;
                trim_found_q <= 1'b0;
                trim_distance_q <= '1;
              end else begin
                index_q <= index_q + 1'b1;
              end
            end

            default: begin
              if (common_trim) begin
                if (trim_run_len_q == '0) trim_run_start_q <= index_q;
                trim_run_len_q <= trim_run_len_q + 1'b1;
              end else begin
                if (trim_run_len_q != '0 && trim_run_start_q != '0 && !at_end && closing_distance < trim_distance_q) begin
                  trim_distance_q <= closing_distance;
                  trim_sum_q <= closing_sum;
                  pair_untrim_sum_q <= closing_partner;
                  trim_found_q <= 1'b1;
                end
                trim_run_len_q <= '0;
              end
              if (index_q == W'(Codes)) begin
                state_q <= TrDecide;
              end else begin
                index_q <= index_q + 1'b1;
              end
            end
          endcase
        end

        TrDecide: begin
          if (flags_o == '1 || untrim_count_q == '0 || !trim_found_q ||
              (sweep_q == 2'd3 && both_len_q == '0)) begin
            no_window_o <= 1'b1;
            state_q <= TrFinish;
          end else begin
            unique case (sweep_q)
              2'd1: begin
                offset_first_q <= offset_now;
                offset_before_o <= offset_now[8:0];
                trial_dtrim_q <= (offset_now > 0) ? DTRIM_BITS'(DTRIM_MID + TrialStep)
                                                  : DTRIM_BITS'(DTRIM_MID - TrialStep);
                walk_code_q <= W'(LastCode);
                walk_dtrim_q <= (offset_now > 0) ? DTRIM_BITS'(DTRIM_MID + TrialStep)
                                                 : DTRIM_BITS'(DTRIM_MID - TrialStep);
                sweep_q <= 2'd2;
                sweep_up_q <= 1'b0;
                next_after_walk_q <= TrSettle;
                state_q <= TrWalk;
              end
              2'd2: begin
                // a = offset_first * (trial - mid), b = offset_trial - offset_first
                fit_step_q <= 16'(offset_now) - 16'(offset_first_q);
                fit_e_q <= ((trial_dtrim_q > DTRIM_BITS'(DTRIM_MID)) ? 16'(offset_first_q) * 16'(TrialStep)
                                                                     : -16'(offset_first_q) * 16'(TrialStep))
                           - 16'(DTRIM_MID) * (16'(offset_now) - 16'(offset_first_q));
                fit_k_q <= '0;
                best_k_q <= DTRIM_BITS'(DTRIM_MID);
                best_abs_q <= '1;
                state_q <= TrFit;
              end
              default: begin
                offset_after_o <= offset_now[8:0];
                walk_code_q <= both_start_q + ((both_len_q - 1'b1) >> 1);
                walk_dtrim_q <= dtrim_o;
                next_after_walk_q <= TrFinish;
                state_q <= TrWalk;
              end
            endcase
          end
        end

        TrFit: begin
          if (fit_step_q != '0 && fit_abs < best_abs_q) begin
            best_abs_q <= fit_abs;
            best_k_q <= fit_k_q;
          end
          fit_e_q <= fit_e_q + fit_step_q;
          fit_k_q <= fit_k_q + 1'b1;
          if (fit_k_q == '1) begin
            walk_code_q <= '0;
            walk_dtrim_q <= (fit_step_q != '0 && fit_abs < best_abs_q) ? fit_k_q : best_k_q;
            sweep_q <= 2'd3;
            sweep_up_q <= 1'b1;
            next_after_walk_q <= TrSettle;
            state_q <= TrWalk;
          end
        end

        TrFinish: begin
          busy_o <= 1'b0;
          done_o <= 1'b1;
          state_q <= TrIdle;
        end

        default: state_q <= TrIdle;
      endcase
    end
  end

endmodule
