// Bring-up sequencer on pclk: reset, ZQ calibration, strobe training, word alignment and a
// PRBS check, each step under its own time-out. The lanes are held idle until the driver codes
// are loaded, and a PRBS error, a flagged lane, a failed step or a time-out ends in the error
// status with the step and its cause. Once the sequence is done, a retrain timer can take the
// lanes back to training words at a set interval for a retrain around the present code.
module brolane_sequencer
  import brolane_pkg::*;
#(
  parameter int RESET_CYCLES = 16,
  parameter int MODE_SETTLE_CYCLES = 8,
  parameter int ALIVE_EDGES = 3,
  parameter int CHECK_WORDS = 256
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic start_i,
  input  logic zq_override_i,
  input  logic [ZQ_CODE_BITS-1:0] zq_override_pu_i,
  input  logic [ZQ_CODE_BITS-1:0] zq_override_pd_i,
  input  logic dbi_en_i,
  input  logic tx_user_i,
  input  logic delay_override_i,
  input  logic [STEPS*16-1:0] timeout_i,
  input  logic [31:0] retrain_interval_i,

  input  logic rx_alive_i,

  output logic zq_start_o,
  input  logic zq_busy_i,
  input  logic zq_done_i,
  input  logic [2:0] zq_error_i,
  input  logic zq_short_i,
  input  logic zq_sel_i,
  input  logic [ZQ_CODE_BITS-1:0] zq_pu_i,
  input  logic [ZQ_CODE_BITS-1:0] zq_pd_i,

  output logic train_start_o,
  output logic retrain_start_o,
  output logic train_abort_o,
  input  logic train_done_i,
  input  logic train_no_window_i,
  input  logic retrain_failed_i,
  input  logic [LANES-1:0] flags_i,

  output logic align_toggle_o,
  output logic [LANES-1:0] align_mask_o,
  input  logic align_ack_i,

  input  logic [DQ_LANES*32-1:0] errors_i,
  input  logic [31:0] words_i,

  output tx_mode_e tx_mode_o,
  output logic dbi_o,
  output logic strobe_en_o,
  output logic rx_rst_o,
  output logic check_en_o,
  output logic restart_toggle_o,
  output logic clear_toggle_o,
  output logic [ZQ_CODE_BITS-1:0] drv_pu_o,
  output logic [ZQ_CODE_BITS-1:0] drv_pd_o,

  output seq_status_e status_o,
  output step_e step_o,
  output cause_e cause_o,
  output logic retrain_busy_o,
  output logic retrain_error_o,
  output logic [7:0] retrains_o
);

  typedef enum logic [3:0] {
    SeqWait,
    SeqResetHold,
    SeqResetAlive,
    SeqZqStart,
    SeqZqRun,
    SeqTrainMode,
    SeqTrainRun,
    SeqAlignMode,
    SeqAlignRun,
    SeqCheckMode,
    SeqCheckRun,
    SeqEnd,
    SeqRetrainMode,
    SeqRetrainRun,
    SeqRetrainBack
  } state_e;

  state_e state_q;
  logic [19:0] count_q;
  logic [19:0] timer_q;
  step_e timer_step_q;
  logic alive_seen_q;
  logic [1:0] alive_edges_q;
  logic align_seen_q;
  logic [31:0] retrain_timer_q;
  logic abort_sent_q;

  // Step whose time-out runs; calibration is followed through the comparator's mode
  step_e step_now;
  always_comb begin
    unique case (state_q)
      SeqResetHold, SeqResetAlive: step_now = StepReset;
      SeqZqStart: step_now = StepAutoZero;
      SeqZqRun: begin
        if (zq_short_i || !zq_busy_i) step_now = StepAutoZero;
        else if (zq_sel_i) step_now = StepPullDown;
        else step_now = StepPullUp;
      end
      SeqTrainMode, SeqTrainRun, SeqRetrainMode, SeqRetrainRun: step_now = StepTrain;
      SeqAlignMode, SeqAlignRun: step_now = StepAlign;
      default: step_now = StepCheck;
    endcase
  end

  logic [15:0] limit;
  logic timed_out, retraining;
  assign limit = timeout_i[step_now*16 +: 16];
  assign timed_out = (timer_step_q == step_now) && (timer_q[19:4] >= limit);
  assign retraining = (state_q == SeqRetrainMode) || (state_q == SeqRetrainRun) || (state_q == SeqRetrainBack);

  // Any error on an unflagged DQ lane
  logic any_error;
  always_comb begin
    any_error = 1'b0;
    for (int l = 0; l < DQ_LANES; l++) begin
      if (!flags_i[l] && errors_i[l*32 +: 32] != '0) any_error = 1'b1;
    end
  end

  // The retrain timer runs only while the sequence rests in the done state, and counts from 1
  logic retrain_armed, retrain_due;
  assign retrain_armed = (state_q == SeqEnd) && (status_o == SeqDone) && !delay_override_i &&
                         (retrain_interval_i != '0);
  assign retrain_due = retrain_armed && (retrain_timer_q >= retrain_interval_i);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= SeqWait;
      count_q <= '0;
      timer_q <= '0;
      timer_step_q <= StepReset;
      alive_seen_q <= 1'b0;
      alive_edges_q <= '0;
      align_seen_q <= 1'b0;
      zq_start_o <= 1'b0;
      train_start_o <= 1'b0;
      retrain_start_o <= 1'b0;
      train_abort_o <= 1'b0;
      retrain_timer_q <= 32'd1;
      abort_sent_q <= 1'b0;
      align_toggle_o <= 1'b0;
      align_mask_o <= '1;
      tx_mode_o <= TxIdle;
      dbi_o <= 1'b0;
      strobe_en_o <= 1'b0;
      rx_rst_o <= 1'b1;
      check_en_o <= 1'b0;
      restart_toggle_o <= 1'b0;
      clear_toggle_o <= 1'b0;
      drv_pu_o <= ZQ_CODE_BITS'(1 << (ZQ_CODE_BITS - 1));
      drv_pd_o <= ZQ_CODE_BITS'(1 << (ZQ_CODE_BITS - 1));
      status_o <= SeqIdle;
      step_o <= StepReset;
      cause_o <= CauseNone;
      retrain_busy_o <= 1'b0;
      retrain_error_o <= 1'b0;
      retrains_o <= '0;
    end else begin
      zq_start_o <= 1'b0;
      train_start_o <= 1'b0;
      retrain_start_o <= 1'b0;
      train_abort_o <= 1'b0;
      alive_seen_q <= rx_alive_i;

      if (retrain_armed && !retrain_due) begin
        retrain_timer_q <= retrain_timer_q + 1'b1;
      end else begin
        retrain_timer_q <= 32'd1;
      end

      // Step timer
      if (timer_step_q != step_now || state_q == SeqWait || state_q == SeqEnd) begin
        timer_step_q <= step_now;
        timer_q <= '0;
      end else if (timer_q != '1) begin
        timer_q <= timer_q + 1'b1;
      end

      // A start while the sequence runs is ignored
      if (start_i && (state_q == SeqWait || state_q == SeqEnd)) begin
        state_q <= SeqResetHold;
        count_q <= 20'(RESET_CYCLES);
        status_o <= SeqBusy;
        step_o <= StepReset;
        cause_o <= CauseNone;
        tx_mode_o <= TxIdle;
        check_en_o <= 1'b0;
        strobe_en_o <= 1'b0;
        rx_rst_o <= 1'b1;
        align_mask_o <= '1;
        timer_q <= '0;
        timer_step_q <= StepReset;
        retrain_busy_o <= 1'b0;
        retrain_error_o <= 1'b0;
        retrains_o <= '0;
      end else if (retrain_due) begin
        // Training words while the retrain runs; the checkers hold until the mission mode is back
        state_q <= SeqRetrainMode;
        count_q <= 20'(MODE_SETTLE_CYCLES);
        retrain_busy_o <= 1'b1;
        tx_mode_o <= TxTrain;
        dbi_o <= 1'b0;
        check_en_o <= 1'b0;
      end else if (state_q != SeqWait && state_q != SeqEnd && !retraining && timed_out) begin
        state_q <= SeqEnd;
        status_o <= SeqError;
        step_o <= step_now;
        cause_o <= CauseTimeout;
        tx_mode_o <= TxIdle;
        check_en_o <= 1'b0;
      end else begin
        unique case (state_q)
          SeqResetHold: begin
            if (count_q != '0) begin
              count_q <= count_q - 1'b1;
            end else begin
              rx_rst_o <= 1'b0;
              strobe_en_o <= 1'b1;
              alive_edges_q <= '0;
              state_q <= SeqResetAlive;
            end
          end

          // rx_clk runs once the strobe reaches the divider
          SeqResetAlive: begin
            if (rx_alive_i != alive_seen_q) begin
              alive_edges_q <= alive_edges_q + 1'b1;
              if (alive_edges_q == 2'(ALIVE_EDGES - 1)) begin
                state_q <= SeqZqStart;
              end
            end
          end

          SeqZqStart: begin
            step_o <= StepAutoZero;
            if (zq_override_i) begin
              drv_pu_o <= zq_override_pu_i;
              drv_pd_o <= zq_override_pd_i;
              restart_toggle_o <= ~restart_toggle_o;
              state_q <= SeqTrainMode;
              count_q <= 20'(MODE_SETTLE_CYCLES);
            end else begin
              zq_start_o <= 1'b1;
              count_q <= 20'd2;
              state_q <= SeqZqRun;
            end
          end

          SeqZqRun: begin
            step_o <= step_now;
            if (count_q != '0) begin
              count_q <= count_q - 1'b1;
            end else if (zq_done_i && !zq_busy_i) begin
              if (zq_error_i != '0) begin
                state_q <= SeqEnd;
                status_o <= SeqError;
                cause_o <= CauseCalibration;
                if (zq_error_i[0]) step_o <= StepAutoZero;
                else if (zq_error_i[1]) step_o <= StepPullUp;
                else step_o <= StepPullDown;
              end else begin
                // The lanes are idle here, so the driver codes may change
                drv_pu_o <= zq_pu_i;
                drv_pd_o <= zq_pd_i;
                restart_toggle_o <= ~restart_toggle_o;
                state_q <= SeqTrainMode;
                count_q <= 20'(MODE_SETTLE_CYCLES);
              end
            end
          end

          SeqTrainMode: begin
            step_o <= StepTrain;
            tx_mode_o <= TxTrain;
            if (count_q != '0) begin
              count_q <= count_q - 1'b1;
            end else begin
              train_start_o <= 1'b1;
              count_q <= 20'd2;
              state_q <= SeqTrainRun;
            end
          end

          SeqTrainRun: begin
            if (count_q != '0) begin
              count_q <= count_q - 1'b1;
            end else if (train_done_i) begin
              if (train_no_window_i) begin
                state_q <= SeqEnd;
                status_o <= SeqError;
                cause_o <= CauseNoWindow;
                tx_mode_o <= TxIdle;
              end else begin
                align_mask_o <= ~flags_i;
                state_q <= SeqAlignMode;
                count_q <= 20'(MODE_SETTLE_CYCLES);
              end
            end
          end

          SeqAlignMode: begin
            step_o <= StepAlign;
            tx_mode_o <= TxAlign;
            if (count_q != '0) begin
              count_q <= count_q - 1'b1;
            end else begin
              align_toggle_o <= ~align_toggle_o;
              align_seen_q <= align_ack_i;
              state_q <= SeqAlignRun;
            end
          end

          SeqAlignRun: begin
            if (align_ack_i != align_seen_q) begin
              state_q <= SeqCheckMode;
              count_q <= 20'(MODE_SETTLE_CYCLES);
            end
          end

          SeqCheckMode: begin
            step_o <= StepCheck;
            tx_mode_o <= TxPrbs;
            dbi_o <= dbi_en_i && !flags_i[DBI_LANE];
            check_en_o <= 1'b1;
            if (count_q != '0) begin
              count_q <= count_q - 1'b1;
            end else begin
              restart_toggle_o <= ~restart_toggle_o;
              clear_toggle_o <= ~clear_toggle_o;
              count_q <= 20'(4 * MODE_SETTLE_CYCLES);
              state_q <= SeqCheckRun;
            end
          end

          // The counters arrive through a handshake, so a stale copy is waited out first
          SeqCheckRun: begin
            if (count_q != '0) begin
              count_q <= count_q - 1'b1;
            end else if (words_i >= 32'(CHECK_WORDS)) begin
              state_q <= SeqEnd;
              if (any_error) begin
                status_o <= SeqError;
                cause_o <= CausePrbsErrors;
              end else if (flags_i != '0) begin
                status_o <= SeqError;
                step_o <= StepTrain;
                cause_o <= CauseLaneFlagged;
              end else begin
                status_o <= SeqDone;
              end
              if (tx_user_i) tx_mode_o <= TxUser;
            end
          end

          SeqRetrainMode: begin
            if (count_q != '0) begin
              count_q <= count_q - 1'b1;
            end else begin
              retrain_start_o <= 1'b1;
              abort_sent_q <= 1'b0;
              count_q <= 20'd2;
              state_q <= SeqRetrainRun;
            end
          end

          // A retrain that overruns the training time-out is told to walk back
          SeqRetrainRun: begin
            if (count_q != '0) begin
              count_q <= count_q - 1'b1;
            end else if (train_done_i) begin
              if (retrain_failed_i) retrain_error_o <= 1'b1;
              if (tx_user_i) tx_mode_o <= TxUser;
              else tx_mode_o <= TxPrbs;
              dbi_o <= dbi_en_i && !flags_i[DBI_LANE];
              check_en_o <= 1'b1;
              count_q <= 20'(MODE_SETTLE_CYCLES);
              state_q <= SeqRetrainBack;
            end else if (timed_out && !abort_sent_q) begin
              train_abort_o <= 1'b1;
              abort_sent_q <= 1'b1;
            end
          end

          SeqRetrainBack: begin
            if (count_q != '0) begin
              count_q <= count_q - 1'b1;
            end else begin
              restart_toggle_o <= ~restart_toggle_o;
              retrain_busy_o <= 1'b0;
              retrains_o <= retrains_o + 1'b1;
              state_q <= SeqEnd;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
