// Top of the brolane logic at full width: DQ0..DQ7, DBI and the strobe pair.
// The sequencer and registers run on pclk. Each side works on whole words at 1 GHz
// (tx_word_clk, rx_word_clk) and only its byte stage runs at 2 GHz (tx_clk, rx_clk), each word
// clock rising with its byte clock. The receive pair comes from the strobe divider and is
// asynchronous to the transmit pair. Every crossing to or from pclk goes through a two-flop
// synchroniser or a request and acknowledge handshake.
module brolane_logic
  import brolane_pkg::*;
#(
  parameter int ZQ_SETTLE_CYCLES = 16,
  parameter int TRAIN_SETTLE_CYCLES = 4,
  parameter int TRAIN_STEP_CYCLES = 2
) (
  input  logic pclk_i,
  input  logic rst_ni,
  input  logic tx_clk_i,
  input  logic tx_word_clk_i,
  input  logic rx_clk_i,
  input  logic rx_word_clk_i,

  // APB
  input  logic psel_i,
  input  logic penable_i,
  input  logic pwrite_i,
  input  logic [7:0] paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic pready_o,
  output logic pslverr_o,

  // Transmit words on tx_word_clk, serial bytes on tx_clk
  input  logic [DQ_LANES*WORD_BITS-1:0] tx_word_i,
  output logic tx_ready_o,
  output logic [LANES*SER_BITS-1:0] tx_data_o,
  output logic [SER_BITS-1:0] tx_strobe_t_o,
  output logic [SER_BITS-1:0] tx_strobe_c_o,

  // Received bytes on rx_clk, words on rx_word_clk
  input  logic [LANES*SER_BITS-1:0] rx_data_i,
  output logic [DQ_LANES*WORD_BITS-1:0] rx_word_o,
  output logic rx_valid_o,

  // Analog controls on pclk
  output logic rx_rst_o,
  output logic [DELAY_BITS-1:0] delay_code_o,
  output logic [DELAY_CODES-2:0] delay_en_o,
  output logic [DTRIM_BITS-1:0] dtrim_o,
  output logic [ZQ_CODE_BITS-1:0] drv_pu_code_o,
  output logic [ZQ_CODE_BITS-1:0] drv_pd_code_o,

  // ZQ replica and comparator
  output logic zq_cmp_short_o,
  output logic zq_cmp_sel_o,
  output logic zq_cmp_clk_o,
  input  logic zq_cmp_i,
  output logic [ZQ_OS_BITS-1:0] zq_os_code_o,
  output logic [ZQ_CODE_BITS-1:0] zq_pu_code_o,
  output logic [ZQ_CODE_BITS-1:0] zq_pd_code_o
);

  // Resets of the byte and word domains
  logic tx_rst_n, tx_word_rst_n, rx_rst_n, rx_word_rst_n;

  brolane_rst_sync u_tx_rst_sync (.clk_i(tx_clk_i), .rst_ni, .rst_no(tx_rst_n));
  brolane_rst_sync u_tx_word_rst_sync (.clk_i(tx_word_clk_i), .rst_ni, .rst_no(tx_word_rst_n));
  brolane_rst_sync u_rx_rst_sync (.clk_i(rx_clk_i), .rst_ni, .rst_no(rx_rst_n));
  brolane_rst_sync u_rx_word_rst_sync (.clk_i(rx_word_clk_i), .rst_ni, .rst_no(rx_word_rst_n));

  // Registers
  logic start, zq_override, delay_override, dbi_en, prbs31, trim_even, clear, tx_user;
  logic [ZQ_CODE_BITS-1:0] zq_override_pu, zq_override_pd;
  logic [DELAY_BITS-1:0] delay_override_code;
  logic [DTRIM_BITS-1:0] delay_override_dtrim;
  logic [STEPS*16-1:0] timeout;
  logic [31:0] retrain_interval;

  seq_status_e status;
  step_e step;
  cause_e cause;
  logic [2:0] zq_error;
  logic retrain_busy, retrain_error;
  logic [7:0] retrains;
  logic [LANES-1:0] flags, aligned;
  logic [DTRIM_BITS-1:0] trim_lower, trim_upper;
  logic [LANES*DELAY_BITS-1:0] even_start, even_end, odd_start, odd_end;
  logic [LANES-1:0] even_valid, odd_valid;
  logic [DQ_LANES*32-1:0] errors_rx, errors;
  logic [31:0] words_rx, words;

  brolane_regs u_regs (
    .clk_i(pclk_i),
    .rst_ni,
    .psel_i,
    .penable_i,
    .pwrite_i,
    .paddr_i,
    .pwdata_i,
    .prdata_o,
    .pready_o,
    .pslverr_o,
    .start_o(start),
    .zq_override_o(zq_override),
    .delay_override_o(delay_override),
    .dbi_en_o(dbi_en),
    .prbs31_o(prbs31),
    .trim_even_o(trim_even),
    .clear_o(clear),
    .tx_user_o(tx_user),
    .zq_override_pu_o(zq_override_pu),
    .zq_override_pd_o(zq_override_pd),
    .delay_override_code_o(delay_override_code),
    .delay_override_dtrim_o(delay_override_dtrim),
    .timeout_o(timeout),
    .retrain_interval_o(retrain_interval),
    .status_i(status),
    .step_i(step),
    .cause_i(cause),
    .zq_error_i(zq_error),
    .retrain_busy_i(retrain_busy),
    .retrain_error_i(retrain_error),
    .retrains_i(retrains),
    .drv_pu_i(drv_pu_code_o),
    .drv_pd_i(drv_pd_code_o),
    .os_code_i(zq_os_code_o),
    .delay_code_i(delay_code_o),
    .dtrim_i(dtrim_o),
    .flags_i(flags),
    .aligned_i(aligned),
    .trim_lower_i(trim_lower),
    .trim_upper_i(trim_upper),
    .even_start_i(even_start),
    .even_end_i(even_end),
    .odd_start_i(odd_start),
    .odd_end_i(odd_end),
    .even_valid_i(even_valid),
    .odd_valid_i(odd_valid),
    .errors_i(errors),
    .words_i(words)
  );

  // ZQ calibration
  logic zq_start, zq_busy, zq_done;

  brolane_zq_cal #(
    .CODE_BITS(ZQ_CODE_BITS),
    .OS_BITS(ZQ_OS_BITS),
    .SETTLE_CYCLES(ZQ_SETTLE_CYCLES)
  ) u_zq_cal (
    .clk_i(pclk_i),
    .rst_ni,
    .start_i(zq_start),
    .cmp_short_o(zq_cmp_short_o),
    .cmp_sel_o(zq_cmp_sel_o),
    .cmp_clk_o(zq_cmp_clk_o),
    .cmp_i(zq_cmp_i),
    .os_code_o(zq_os_code_o),
    .pu_code_o(zq_pu_code_o),
    .pd_code_o(zq_pd_code_o),
    .busy_o(zq_busy),
    .done_o(zq_done),
    .error_o(zq_error)
  );

  // Strobe training
  logic train_start, retrain_start, train_abort, train_done, train_no_window, retrain_failed;
  logic measure_toggle, measure_ack_rx, measure_ack;
  logic [LANES-1:0] fail_even, fail_odd;

  brolane_strobe_train #(
    .SETTLE_CYCLES(TRAIN_SETTLE_CYCLES),
    .STEP_CYCLES(TRAIN_STEP_CYCLES)
  ) u_strobe_train (
    .clk_i(pclk_i),
    .rst_ni,
    .start_i(train_start),
    .retrain_i(retrain_start),
    .abort_i(train_abort),
    .override_i(delay_override),
    .override_code_i(delay_override_code),
    .override_dtrim_i(delay_override_dtrim),
    .trim_even_i(trim_even),
    .measure_toggle_o(measure_toggle),
    .measure_ack_i(measure_ack),
    .fail_even_i(fail_even),
    .fail_odd_i(fail_odd),
    .delay_code_o,
    .dtrim_o,
    .even_start_o(even_start),
    .even_end_o(even_end),
    .odd_start_o(odd_start),
    .odd_end_o(odd_end),
    .even_valid_o(even_valid),
    .odd_valid_o(odd_valid),
    .flags_o(flags),
    .trim_lower_o(trim_lower),
    .trim_upper_o(trim_upper),
    .busy_o(),
    .done_o(train_done),
    .no_window_o(train_no_window),
    .retrain_failed_o(retrain_failed)
  );

  always_comb begin
    for (int k = 0; k < DELAY_CODES - 1; k++) begin
      delay_en_o[k] = (delay_code_o > DELAY_BITS'(k));
    end
  end

  // Sequencer
  logic rx_alive_rx, rx_alive;
  logic align_toggle, align_ack_rx, align_ack;
  logic [LANES-1:0] align_mask;
  tx_mode_e tx_mode;
  logic seq_dbi, strobe_en, check_en, restart_toggle, clear_toggle;

  brolane_sequencer u_sequencer (
    .clk_i(pclk_i),
    .rst_ni,
    .start_i(start),
    .zq_override_i(zq_override),
    .zq_override_pu_i(zq_override_pu),
    .zq_override_pd_i(zq_override_pd),
    .dbi_en_i(dbi_en),
    .tx_user_i(tx_user),
    .delay_override_i(delay_override),
    .timeout_i(timeout),
    .retrain_interval_i(retrain_interval),
    .rx_alive_i(rx_alive),
    .zq_start_o(zq_start),
    .zq_busy_i(zq_busy),
    .zq_done_i(zq_done),
    .zq_error_i(zq_error),
    .zq_short_i(zq_cmp_short_o),
    .zq_sel_i(zq_cmp_sel_o),
    .zq_pu_i(zq_pu_code_o),
    .zq_pd_i(zq_pd_code_o),
    .train_start_o(train_start),
    .retrain_start_o(retrain_start),
    .train_abort_o(train_abort),
    .train_done_i(train_done),
    .train_no_window_i(train_no_window),
    .retrain_failed_i(retrain_failed),
    .flags_i(flags),
    .align_toggle_o(align_toggle),
    .align_mask_o(align_mask),
    .align_ack_i(align_ack),
    .errors_i(errors),
    .words_i(words),
    .tx_mode_o(tx_mode),
    .dbi_o(seq_dbi),
    .strobe_en_o(strobe_en),
    .rx_rst_o,
    .check_en_o(check_en),
    .restart_toggle_o(restart_toggle),
    .clear_toggle_o(clear_toggle),
    .drv_pu_o(drv_pu_code_o),
    .drv_pd_o(drv_pd_code_o),
    .status_o(status),
    .step_o(step),
    .cause_o(cause),
    .retrain_busy_o(retrain_busy),
    .retrain_error_o(retrain_error),
    .retrains_o(retrains)
  );

  // Counter clear from the register block, merged with the sequencer's own
  logic clear_flip_q;
  always_ff @(posedge pclk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      clear_flip_q <= 1'b0;
    end else if (clear) begin
      clear_flip_q <= ~clear_flip_q;
    end
  end

  // pclk to the TX word clock
  tx_mode_e tx_mode_tx;
  logic prbs31_tx, dbi_tx, strobe_en_tx;

  brolane_sync_bus #(
    .WIDTH(6)
  ) u_tx_controls (
    .src_clk_i(pclk_i),
    .src_rst_ni(rst_ni),
    .src_data_i({tx_mode, prbs31, seq_dbi, strobe_en}),
    .dst_clk_i(tx_word_clk_i),
    .dst_rst_ni(tx_word_rst_n),
    .dst_data_o({tx_mode_tx, prbs31_tx, dbi_tx, strobe_en_tx})
  );

  // pclk to rx_word_clk
  logic check_en_rx, prbs31_rx, dbi_rx;
  logic [LANES-1:0] align_mask_rx;
  logic measure_toggle_rx, align_toggle_rx, restart_toggle_rx, clear_toggle_rx;

  brolane_sync_bus #(
    .WIDTH(3 + LANES)
  ) u_rx_controls (
    .src_clk_i(pclk_i),
    .src_rst_ni(rst_ni),
    .src_data_i({check_en, prbs31, seq_dbi, align_mask}),
    .dst_clk_i(rx_word_clk_i),
    .dst_rst_ni(rx_word_rst_n),
    .dst_data_o({check_en_rx, prbs31_rx, dbi_rx, align_mask_rx})
  );

  brolane_sync u_measure_sync (.clk_i(rx_word_clk_i), .rst_ni(rx_word_rst_n), .d_i(measure_toggle), .q_o(measure_toggle_rx));
  brolane_sync u_align_sync (.clk_i(rx_word_clk_i), .rst_ni(rx_word_rst_n), .d_i(align_toggle), .q_o(align_toggle_rx));
  brolane_sync u_restart_sync (.clk_i(rx_word_clk_i), .rst_ni(rx_word_rst_n), .d_i(restart_toggle), .q_o(restart_toggle_rx));
  brolane_sync u_clear_sync (.clk_i(rx_word_clk_i), .rst_ni(rx_word_rst_n), .d_i(clear_toggle ^ clear_flip_q), .q_o(clear_toggle_rx));

  // rx_word_clk to pclk. The sampler fails and the aligned mask are stable long before their
  // acknowledge toggles, so they are read in pclk without a synchroniser of their own.
  logic [LANES-1:0] aligned_rx;

  brolane_sync u_measure_ack_sync (.clk_i(pclk_i), .rst_ni, .d_i(measure_ack_rx), .q_o(measure_ack));
  brolane_sync u_align_ack_sync (.clk_i(pclk_i), .rst_ni, .d_i(align_ack_rx), .q_o(align_ack));
  brolane_sync u_alive_sync (.clk_i(pclk_i), .rst_ni, .d_i(rx_alive_rx), .q_o(rx_alive));

  logic align_ack_seen_q;

  always_ff @(posedge pclk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      align_ack_seen_q <= 1'b0;
      aligned <= '0;
    end else begin
      align_ack_seen_q <= align_ack;
      if (align_ack != align_ack_seen_q) begin
        aligned <= aligned_rx;
      end
    end
  end

  brolane_sync_bus #(
    .WIDTH(DQ_LANES * 32 + 32)
  ) u_counters (
    .src_clk_i(rx_word_clk_i),
    .src_rst_ni(rx_word_rst_n),
    .src_data_i({words_rx, errors_rx}),
    .dst_clk_i(pclk_i),
    .dst_rst_ni(rst_ni),
    .dst_data_o({words, errors})
  );

  // Transmit side
  brolane_tx u_tx (
    .clk_i(tx_clk_i),
    .rst_ni(tx_rst_n),
    .word_clk_i(tx_word_clk_i),
    .word_rst_ni(tx_word_rst_n),
    .mode_i(tx_mode_tx),
    .prbs31_i(prbs31_tx),
    .dbi_en_i(dbi_tx),
    .strobe_en_i(strobe_en_tx),
    .word_i(tx_word_i),
    .ready_o(tx_ready_o),
    .data_o(tx_data_o),
    .strobe_t_o(tx_strobe_t_o),
    .strobe_c_o(tx_strobe_c_o)
  );

  // Receive side
  brolane_rx u_rx (
    .clk_i(rx_clk_i),
    .rst_ni(rx_rst_n),
    .word_clk_i(rx_word_clk_i),
    .word_rst_ni(rx_word_rst_n),
    .data_i(rx_data_i),
    .measure_toggle_i(measure_toggle_rx),
    .measure_ack_o(measure_ack_rx),
    .fail_even_o(fail_even),
    .fail_odd_o(fail_odd),
    .align_toggle_i(align_toggle_rx),
    .align_mask_i(align_mask_rx),
    .align_ack_o(align_ack_rx),
    .aligned_o(aligned_rx),
    .check_en_i(check_en_rx),
    .prbs31_i(prbs31_rx),
    .dbi_en_i(dbi_rx),
    .restart_toggle_i(restart_toggle_rx),
    .clear_toggle_i(clear_toggle_rx),
    .errors_o(errors_rx),
    .words_o(words_rx),
    .word_o(rx_word_o),
    .word_valid_o(rx_valid_o),
    .alive_o(rx_alive_rx)
  );

endmodule
