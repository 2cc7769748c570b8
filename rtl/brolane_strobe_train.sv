// Strobe training on pclk, without maps of passing codes.
// A full training sweeps the delay code down from the last code at the middle trim. As each
// result arrives it flags lanes that never close a run on a sampler, and keeps the lowest common
// run of the untrimmed sampler within one code of the widest. The trim is then stepped at that
// run's first and last codes to find the trimmed sampler's edges there, and set between them.
// Last, and alone in a retrain, the code walks out from the run's centre (or from the present
// code) until the window of both samplers closes on each side, and moves to its centre.
module brolane_strobe_train
  import brolane_pkg::*;
#(
  parameter int SETTLE_CYCLES = 4,
  parameter int STEP_CYCLES = 2
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic start_i,
  input  logic retrain_i,
  input  logic abort_i,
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
  output logic [DTRIM_BITS-1:0] trim_lower_o,
  output logic [DTRIM_BITS-1:0] trim_upper_o,

  output logic busy_o,
  output logic done_o,
  output logic no_window_o,
  output logic retrain_failed_o
);

  localparam int W = DELAY_BITS;
  localparam int T = DTRIM_BITS;
  localparam logic [W-1:0] LastCode = W'(DELAY_CODES - 1);
  localparam logic [T-1:0] LastTrim = '1;

  typedef enum logic [2:0] {
    TrIdle,
    TrWalk,
    TrSettle,
    TrMeasure,
    TrSweepEnd,
    TrFinish
  } state_e;

  typedef enum logic [2:0] {
    PhSweep,
    PhLower,
    PhUpper,
    PhOutStart,
    PhOutUp,
    PhOutDown
  } phase_e;

  state_e state_q;
  phase_e phase_q;
  logic [$clog2(SETTLE_CYCLES+STEP_CYCLES+1)-1:0] wait_q;
  logic retraining_q;

  // Walk target; a measurement follows unless the walk ends the run
  logic [W-1:0] walk_code_q;
  logic [T-1:0] walk_dtrim_q;
  logic walk_measure_q;
  logic ack_seen_q;

  // Results of one measurement
  logic [LANES-1:0] pass_even, pass_odd, pass_untrim, pass_trim;
  logic common_untrim, common_trim, common_both;

  assign pass_even = ~fail_even_i;
  assign pass_odd = ~fail_odd_i;
  assign pass_untrim = trim_even_i ? pass_odd : pass_even;
  assign pass_trim = trim_even_i ? pass_even : pass_odd;
  assign common_untrim = &(pass_untrim | flags_o);
  assign common_trim = &(pass_trim | flags_o);
  assign common_both = common_untrim && common_trim;

  // Sweep: whole runs of every lane and sampler
  logic [LANES-1:0] prev_even_q, prev_odd_q, open_even_q, open_odd_q, found_even_q, found_odd_q;

  // Sweep: common runs of the untrimmed sampler. A run is kept when it is at least the widest
  // so far less one code; the sweep runs down, so the last run kept is the lowest such run.
  // Beside it we keep whether the trimmed sampler passed at its first and last codes, and the
  // nearest codes above and below it where the trimmed sampler passed, for the trim's direction.
  logic prev_untrim_q, prev_trim_q, run_open_q;
  logic [W-1:0] run_last_q, run_length_q, widest_q;
  logic run_trim_last_q;
  logic [W-1:0] run_above_q;
  logic run_above_valid_q;
  logic kept_valid_q, kept_trim_first_q, kept_trim_last_q;
  logic [W-1:0] kept_first_q, kept_last_q, kept_above_q, kept_below_q;
  logic kept_above_valid_q, kept_below_valid_q, below_pending_q;
  logic [W-1:0] trim_pass_q;
  logic trim_pass_valid_q;

  // Trim search
  logic trim_down_q, trim_seen_q, trim_first_q;

  // Walk-out
  logic [W-1:0] origin_q, window_first_q, window_last_q;
  logic window_open_q;
  logic [LANES-1:0] run_even_q, run_odd_q;

  // End of a sweep: a lane newly flagged takes another sweep without it
  logic [LANES-1:0] lanes_found;
  logic sweep_again, sweep_empty;
  assign lanes_found = found_even_q & found_odd_q;
  assign sweep_again = (~lanes_found & ~flags_o) != '0 && lanes_found != '0;
  assign sweep_empty = lanes_found == '0 || !kept_valid_q;

  // Sweep bookkeeping of this code
  logic code_closes, code_keeps;
  assign code_closes = !common_untrim && prev_untrim_q && run_open_q;
  assign code_keeps = code_closes && (run_length_q + 1'b1 >= widest_q);

  // Direction of the first trim search: down when the trimmed sampler passes at the kept run's
  // first code, or when it fails at both ends and passed nearer below than above
  logic search_down;
  always_comb begin
    search_down = kept_trim_first_q;
    if (!kept_trim_first_q && !kept_trim_last_q && kept_below_valid_q) begin
      search_down = !kept_above_valid_q ||
                    (kept_first_q - kept_below_q) < (kept_above_q - kept_last_q);
    end
  end

  // Walk-out bookkeeping of this code
  logic [LANES-1:0] run_even_next, run_odd_next;
  logic window_open_next, lanes_open_next;
  assign run_even_next = run_even_q & pass_even;
  assign run_odd_next = run_odd_q & pass_odd;
  assign window_open_next = window_open_q && common_both;
  assign lanes_open_next = |{run_even_next, run_odd_next};

  // A walk-out goes on while the common window or any lane's run is open, up to the line's end
  logic up_end, down_end;
  assign up_end = !(window_open_next || lanes_open_next) || delay_code_o == LastCode;
  assign down_end = !(window_open_next || lanes_open_next) || delay_code_o == '0;

  logic [W-1:0] kept_centre, window_centre;
  assign kept_centre = kept_first_q + ((kept_last_q - kept_first_q) >> 1);
  assign window_centre = window_first_q + ((window_last_q - window_first_q) >> 1);

  // Lower edge: walking down, the last trim that passed; walking up, the first that passes
  logic lower_done;
  logic [T-1:0] lower_trim;
  assign lower_done = trim_down_q ? (!common_trim && trim_seen_q) || dtrim_o == '0
                                  : common_trim || dtrim_o == LastTrim;
  assign lower_trim = (trim_down_q && !common_trim && trim_seen_q) ? dtrim_o + 1'b1 : dtrim_o;

  // Upper edge, from the lower edge's trim: up while the trimmed sampler passes, else down
  // until it does
  logic upper_up, upper_done;
  logic [T-1:0] upper_trim, centre_trim;
  assign upper_up = trim_first_q ? common_trim : !trim_down_q;
  assign upper_done = upper_up ? !common_trim || dtrim_o == LastTrim : common_trim || dtrim_o == '0;
  always_comb begin
    if (common_trim) upper_trim = dtrim_o;
    else if (upper_up) upper_trim = dtrim_o - 1'b1;
    else upper_trim = trim_lower_o;
  end
  assign centre_trim = T'(({1'b0, trim_lower_o} + {1'b0, upper_trim}) >> 1);

  // Control state, codes and outputs
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= TrIdle;
      phase_q <= PhSweep;
      wait_q <= '0;
      retraining_q <= 1'b0;
      measure_toggle_o <= 1'b0;
      delay_code_o <= '0;
      dtrim_o <= T'(DTRIM_MID);
      flags_o <= '0;
      even_valid_o <= '0;
      odd_valid_o <= '0;
      trim_lower_o <= '0;
      trim_upper_o <= '0;
      busy_o <= 1'b0;
      done_o <= 1'b0;
      no_window_o <= 1'b0;
      retrain_failed_o <= 1'b0;
    end else begin
      unique case (state_q)
        TrIdle: begin
          wait_q <= '0;
          if (start_i) begin
            busy_o <= 1'b1;
            done_o <= 1'b0;
            no_window_o <= 1'b0;
            retraining_q <= 1'b0;
            flags_o <= '0;
            even_valid_o <= '0;
            odd_valid_o <= '0;
            phase_q <= PhSweep;
            state_q <= TrWalk;
          end else if (retrain_i) begin
            busy_o <= 1'b1;
            done_o <= 1'b0;
            retraining_q <= 1'b1;
            retrain_failed_o <= 1'b0;
            phase_q <= PhOutStart;
            state_q <= TrWalk;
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
          end else if (walk_measure_q) begin
            wait_q <= ($bits(wait_q))'(SETTLE_CYCLES);
            state_q <= TrSettle;
          end else begin
            state_q <= TrFinish;
          end
        end

        TrSettle: begin
          if (wait_q != '0) begin
            wait_q <= wait_q - 1'b1;
          end else begin
            measure_toggle_o <= ~measure_toggle_o;
            state_q <= TrMeasure;
          end
        end

        TrMeasure: begin
          if (measure_ack_i != ack_seen_q) begin
            state_q <= TrWalk;
            unique case (phase_q)
              PhSweep: if (delay_code_o == '0) state_q <= TrSweepEnd;
              PhLower: begin
                if (lower_done) begin
                  trim_lower_o <= lower_trim;
                  phase_q <= PhUpper;
                end
              end
              PhUpper: begin
                if (upper_done) begin
                  trim_upper_o <= upper_trim;
                  phase_q <= PhOutStart;
                end
              end
              PhOutStart: begin
                even_valid_o <= pass_even & ~flags_o;
                odd_valid_o <= pass_odd & ~flags_o;
                if (!common_both || delay_code_o == LastCode) begin
                  no_window_o <= !retraining_q;
                  retrain_failed_o <= retraining_q;
                end else begin
                  phase_q <= PhOutUp;
                end
              end
              PhOutUp: begin
                if (up_end) begin
                  if (window_open_next || origin_q == '0) begin
                    no_window_o <= !retraining_q;
                    retrain_failed_o <= retraining_q;
                  end else begin
                    phase_q <= PhOutDown;
                  end
                end
              end
              default: begin
                if (down_end && window_open_next) begin
                  no_window_o <= !retraining_q;
                  retrain_failed_o <= retraining_q;
                end
              end
            endcase
          end
        end

        TrSweepEnd: begin
          flags_o <= ~lanes_found;
          if (sweep_again) begin
            phase_q <= PhSweep;
          end else if (sweep_empty) begin
            no_window_o <= 1'b1;
          end else begin
            phase_q <= PhLower;
          end
          state_q <= TrWalk;
        end

        TrFinish: begin
          busy_o <= 1'b0;
          done_o <= 1'b1;
          retraining_q <= 1'b0;
          state_q <= TrIdle;
        end

        default: state_q <= TrIdle;
      endcase

      // Abort on a time-out: a retrain walks back to where it began, a training just stops
      if (abort_i && busy_o && state_q != TrFinish) begin
        if (retraining_q) begin
          retrain_failed_o <= 1'b1;
          state_q <= TrWalk;
        end else begin
          busy_o <= 1'b0;
          state_q <= TrIdle;
        end
      end
    end
  end

  // Targets, trackers and windows carry no reset, because none is read before the step that
  // loads it
  always_ff @(posedge clk_i) begin
    unique case (state_q)
      TrIdle: begin
        walk_measure_q <= 1'b1;
        walk_dtrim_q <= dtrim_o;
        if (start_i && override_i) begin
          walk_code_q <= (override_code_i > LastCode) ? LastCode : override_code_i;
          walk_dtrim_q <= override_dtrim_i;
          walk_measure_q <= 1'b0;
        end else if (start_i) begin
          walk_code_q <= LastCode;
          walk_dtrim_q <= T'(DTRIM_MID);
        end else begin
          walk_code_q <= delay_code_o;
        end
        origin_q <= delay_code_o;
      end

      TrSettle: ack_seen_q <= measure_ack_i;

      TrMeasure: begin
        if (measure_ack_i != ack_seen_q) begin
          unique case (phase_q)
            PhSweep: begin
              // Whole runs of every lane and sampler
              open_even_q <= open_even_q | (pass_even & ~prev_even_q);
              open_odd_q <= open_odd_q | (pass_odd & ~prev_odd_q);
              found_even_q <= found_even_q | (~pass_even & prev_even_q & open_even_q);
              found_odd_q <= found_odd_q | (~pass_odd & prev_odd_q & open_odd_q);
              prev_even_q <= pass_even;
              prev_odd_q <= pass_odd;

              // Common runs of the untrimmed sampler
              if (common_untrim && !prev_untrim_q) begin
                run_open_q <= 1'b1;
                run_last_q <= delay_code_o;
                run_length_q <= W'(1);
                run_trim_last_q <= common_trim;
                run_above_q <= trim_pass_q;
                run_above_valid_q <= trim_pass_valid_q;
              end else if (common_untrim) begin
                run_length_q <= run_length_q + 1'b1;
              end
              if (code_closes && run_length_q > widest_q) widest_q <= run_length_q;
              if (code_keeps) begin
                kept_valid_q <= 1'b1;
                kept_first_q <= delay_code_o + 1'b1;
                kept_last_q <= run_last_q;
                kept_trim_first_q <= prev_trim_q;
                kept_trim_last_q <= run_trim_last_q;
                kept_above_q <= run_above_q;
                kept_above_valid_q <= run_above_valid_q;
                kept_below_q <= delay_code_o;
                kept_below_valid_q <= common_trim;
                below_pending_q <= !common_trim;
              end else if (below_pending_q && common_trim) begin
                kept_below_q <= delay_code_o;
                kept_below_valid_q <= 1'b1;
                below_pending_q <= 1'b0;
              end
              if (common_trim) begin
                trim_pass_q <= delay_code_o;
                trim_pass_valid_q <= 1'b1;
              end
              prev_untrim_q <= common_untrim;
              prev_trim_q <= common_trim;
              walk_code_q <= delay_code_o - 1'b1;
            end

            PhLower: begin
              if (common_trim) trim_seen_q <= 1'b1;
              if (lower_done) begin
                walk_code_q <= kept_last_q;
                walk_dtrim_q <= lower_trim;
                trim_first_q <= 1'b1;
              end else begin
                walk_dtrim_q <= trim_down_q ? dtrim_o - 1'b1 : dtrim_o + 1'b1;
              end
            end

            PhUpper: begin
              trim_first_q <= 1'b0;
              trim_down_q <= !upper_up;
              if (upper_done) begin
                walk_code_q <= kept_centre;
                origin_q <= kept_centre;
                walk_dtrim_q <= centre_trim;
              end else begin
                walk_dtrim_q <= upper_up ? dtrim_o + 1'b1 : dtrim_o - 1'b1;
              end
            end

            PhOutStart: begin
              for (int l = 0; l < LANES; l++) begin
                even_start_o[l*W +: W] <= delay_code_o;
                even_end_o[l*W +: W] <= delay_code_o;
                odd_start_o[l*W +: W] <= delay_code_o;
                odd_end_o[l*W +: W] <= delay_code_o;
              end
              run_even_q <= pass_even & ~flags_o;
              run_odd_q <= pass_odd & ~flags_o;
              window_first_q <= delay_code_o;
              window_last_q <= delay_code_o;
              window_open_q <= 1'b1;
              walk_code_q <= (common_both && delay_code_o != LastCode) ? delay_code_o + 1'b1 : origin_q;
              walk_measure_q <= common_both && delay_code_o != LastCode;
            end

            PhOutUp: begin
              for (int l = 0; l < LANES; l++) begin
                if (run_even_next[l]) even_end_o[l*W +: W] <= delay_code_o;
                if (run_odd_next[l]) odd_end_o[l*W +: W] <= delay_code_o;
              end
              run_even_q <= run_even_next;
              run_odd_q <= run_odd_next;
              if (window_open_next) window_last_q <= delay_code_o;
              window_open_q <= window_open_next;
              walk_code_q <= delay_code_o + 1'b1;
              if (up_end) begin
                // Then down from below the origin, with the lanes that passed at the origin
                run_even_q <= even_valid_o;
                run_odd_q <= odd_valid_o;
                window_open_q <= 1'b1;
                walk_code_q <= (window_open_next || origin_q == '0) ? origin_q : origin_q - 1'b1;
                walk_measure_q <= !(window_open_next || origin_q == '0);
              end
            end

            default: begin
              for (int l = 0; l < LANES; l++) begin
                if (run_even_next[l]) even_start_o[l*W +: W] <= delay_code_o;
                if (run_odd_next[l]) odd_start_o[l*W +: W] <= delay_code_o;
              end
              run_even_q <= run_even_next;
              run_odd_q <= run_odd_next;
              if (window_open_next) window_first_q <= delay_code_o;
              window_open_q <= window_open_next;
              walk_code_q <= delay_code_o - 1'b1;
              if (down_end) begin
                walk_code_q <= window_open_next ? origin_q : window_centre;
                walk_measure_q <= 1'b0;
              end
            end
          endcase
        end
      end

      TrSweepEnd: begin
        trim_down_q <= search_down;
        trim_seen_q <= 1'b0;
        if (sweep_again) begin
          walk_code_q <= LastCode;
        end else if (sweep_empty) begin
          walk_code_q <= delay_code_o;
          walk_measure_q <= 1'b0;
        end else begin
          walk_code_q <= kept_first_q;
        end
      end

      default: ;
    endcase

    // A new sweep starts from clean trackers
    if (state_q == TrIdle || state_q == TrSweepEnd) begin
      prev_even_q <= '1;
      prev_odd_q <= '1;
      open_even_q <= '0;
      open_odd_q <= '0;
      found_even_q <= '0;
      found_odd_q <= '0;
      prev_untrim_q <= 1'b1;
      prev_trim_q <= 1'b0;
      run_open_q <= 1'b0;
      widest_q <= '0;
      kept_valid_q <= 1'b0;
      below_pending_q <= 1'b0;
      trim_pass_valid_q <= 1'b0;
    end

    if (abort_i && busy_o && retraining_q) begin
      walk_code_q <= origin_q;
      walk_measure_q <= 1'b0;
    end
  end

endmodule
