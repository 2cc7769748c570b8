// APB register block of the brolane logic. Read data is registered in the setup phase, so the
// address decode and the read multiplexer have a whole pclk cycle before the access phase.
module brolane_regs
  import brolane_pkg::*;
(
  input  logic clk_i,
  input  logic rst_ni,

  input  logic psel_i,
  input  logic penable_i,
  input  logic pwrite_i,
  input  logic [7:0] paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic pready_o,
  output logic pslverr_o,

  // Control
  output logic start_o,
  output logic zq_override_o,
  output logic delay_override_o,
  output logic dbi_en_o,
  output logic prbs31_o,
  output logic trim_even_o,
  output logic clear_o,
  output logic tx_user_o,
  output logic [ZQ_CODE_BITS-1:0] zq_override_pu_o,
  output logic [ZQ_CODE_BITS-1:0] zq_override_pd_o,
  output logic [DELAY_BITS-1:0] delay_override_code_o,
  output logic [DTRIM_BITS-1:0] delay_override_dtrim_o,
  output logic [STEPS*16-1:0] timeout_o,
  output logic [31:0] retrain_interval_o,

  // Status
  input  seq_status_e status_i,
  input  step_e step_i,
  input  cause_e cause_i,
  input  logic [2:0] zq_error_i,
  input  logic retrain_busy_i,
  input  logic retrain_error_i,
  input  logic [7:0] retrains_i,
  input  logic [ZQ_CODE_BITS-1:0] drv_pu_i,
  input  logic [ZQ_CODE_BITS-1:0] drv_pd_i,
  input  logic [ZQ_OS_BITS-1:0] os_code_i,
  input  logic [DELAY_BITS-1:0] delay_code_i,
  input  logic [DTRIM_BITS-1:0] dtrim_i,
  input  logic [LANES-1:0] flags_i,
  input  logic [LANES-1:0] aligned_i,
  input  logic [DTRIM_BITS-1:0] trim_lower_i,
  input  logic [DTRIM_BITS-1:0] trim_upper_i,
  input  logic [LANES*DELAY_BITS-1:0] even_start_i,
  input  logic [LANES*DELAY_BITS-1:0] even_end_i,
  input  logic [LANES*DELAY_BITS-1:0] odd_start_i,
  input  logic [LANES*DELAY_BITS-1:0] odd_end_i,
  input  logic [LANES-1:0] even_valid_i,
  input  logic [LANES-1:0] odd_valid_i,
  input  logic [DQ_LANES*32-1:0] errors_i,
  input  logic [31:0] words_i
);

  localparam logic [7:0] AddrCtrl = 8'h00;
  localparam logic [7:0] AddrStatus = 8'h04;
  localparam logic [7:0] AddrZq = 8'h08;
  localparam logic [7:0] AddrZqOverride = 8'h0C;
  localparam logic [7:0] AddrDelay = 8'h10;
  localparam logic [7:0] AddrDelayOverride = 8'h14;
  localparam logic [7:0] AddrLanes = 8'h18;
  localparam logic [7:0] AddrTrimEdges = 8'h1C;
  localparam logic [7:0] AddrWords = 8'h20;
  localparam logic [7:0] AddrTimeout = 8'h24;
  localparam logic [7:0] AddrWindow = 8'h40;
  localparam logic [7:0] AddrErrors = 8'h80;
  localparam logic [7:0] AddrRetrain = 8'hA4;

  // Time-outs in units of 16 pclk cycles: reset, auto-zero, pull-up, pull-down, training,
  // alignment, PRBS check
  localparam logic [STEPS*16-1:0] TimeoutReset = {16'd128, 16'd64, 16'd1024, 16'd32, 16'd32, 16'd32, 16'd64};

  logic write, setup;
  assign write = psel_i && penable_i && pwrite_i;
  assign setup = psel_i && !penable_i;

  // Address decode
  logic [7:0] window_index, errors_index, timeout_index;
  logic known;
  logic [31:0] read_data;
  logic known_q;

  assign window_index = (paddr_i - AddrWindow) >> 2;
  assign errors_index = (paddr_i - AddrErrors) >> 2;
  assign timeout_index = (paddr_i - AddrTimeout) >> 2;

  always_comb begin
    known = 1'b1;
    read_data = '0;
    if (paddr_i[1:0] != 2'b00) begin
      known = 1'b0;
    end else if (paddr_i >= AddrErrors && errors_index < 8'(DQ_LANES)) begin
      read_data = errors_i[errors_index*32 +: 32];
    end else if (paddr_i >= AddrWindow && paddr_i < AddrErrors && window_index < 8'(LANES)) begin
      // First and last codes are only defined while their valid bit is set
      read_data = {1'b0, odd_end_i[window_index*DELAY_BITS +: DELAY_BITS] & {DELAY_BITS{odd_valid_i[window_index]}},
                   odd_valid_i[window_index],
                   odd_start_i[window_index*DELAY_BITS +: DELAY_BITS] & {DELAY_BITS{odd_valid_i[window_index]}},
                   1'b0, even_end_i[window_index*DELAY_BITS +: DELAY_BITS] & {DELAY_BITS{even_valid_i[window_index]}},
                   even_valid_i[window_index],
                   even_start_i[window_index*DELAY_BITS +: DELAY_BITS] & {DELAY_BITS{even_valid_i[window_index]}}};
    end else if (paddr_i >= AddrTimeout && paddr_i < AddrWindow && timeout_index < 8'(STEPS)) begin
      read_data = {16'd0, timeout_o[timeout_index*16 +: 16]};
    end else begin
      unique case (paddr_i)
        AddrCtrl: read_data = {24'd0, tx_user_o, 1'b0, trim_even_o, prbs31_o, dbi_en_o,
                              delay_override_o, zq_override_o, 1'b0};
        AddrStatus: read_data = {8'd0, retrains_i, 3'd0, retrain_error_i, retrain_busy_i, zq_error_i, cause_i, step_i,
                                 status_i};
        AddrZq: read_data = {8'd0, os_code_i, 2'd0, drv_pd_i, 2'd0, drv_pu_i};
        AddrZqOverride: read_data = {18'd0, zq_override_pd_o, 2'd0, zq_override_pu_o};
        AddrDelay: read_data = {18'd0, dtrim_i, 1'b0, delay_code_i};
        AddrDelayOverride: read_data = {18'd0, delay_override_dtrim_o, 1'b0, delay_override_code_o};
        AddrLanes: read_data = {7'd0, aligned_i, 7'd0, flags_i};
        AddrTrimEdges: read_data = {18'd0, trim_upper_i, 2'd0, trim_lower_i};
        AddrWords: read_data = words_i;
        AddrRetrain: read_data = retrain_interval_o;
        default: known = 1'b0;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      prdata_o <= '0;
      known_q <= 1'b1;
    end else if (setup) begin
      prdata_o <= read_data;
      known_q <= known;
    end
  end

  assign pready_o = 1'b1;
  assign pslverr_o = psel_i && penable_i && !known_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_o <= 1'b0;
      clear_o <= 1'b0;
      zq_override_o <= 1'b0;
      delay_override_o <= 1'b0;
      dbi_en_o <= 1'b1;
      prbs31_o <= 1'b0;
      trim_even_o <= 1'b0;
      tx_user_o <= 1'b0;
      zq_override_pu_o <= ZQ_CODE_BITS'(1 << (ZQ_CODE_BITS - 1));
      zq_override_pd_o <= ZQ_CODE_BITS'(1 << (ZQ_CODE_BITS - 1));
      delay_override_code_o <= '0;
      delay_override_dtrim_o <= DTRIM_BITS'(DTRIM_MID);
      timeout_o <= TimeoutReset;
      retrain_interval_o <= '0;
    end else begin
      start_o <= 1'b0;
      clear_o <= 1'b0;
      if (write && known_q) begin
        if (paddr_i == AddrCtrl) begin
          start_o <= pwdata_i[0];
          zq_override_o <= pwdata_i[1];
          delay_override_o <= pwdata_i[2];
          dbi_en_o <= pwdata_i[3];
          prbs31_o <= pwdata_i[4];
          trim_even_o <= pwdata_i[5];
          clear_o <= pwdata_i[6];
          tx_user_o <= pwdata_i[7];
        end else if (paddr_i == AddrZqOverride) begin
          zq_override_pu_o <= pwdata_i[ZQ_CODE_BITS-1:0];
          zq_override_pd_o <= pwdata_i[8 +: ZQ_CODE_BITS];
        end else if (paddr_i == AddrDelayOverride) begin
          delay_override_code_o <= pwdata_i[DELAY_BITS-1:0];
          delay_override_dtrim_o <= pwdata_i[8 +: DTRIM_BITS];
        end else if (paddr_i >= AddrTimeout && paddr_i < AddrWindow && timeout_index < 8'(STEPS)) begin
          timeout_o[timeout_index*16 +: 16] <= pwdata_i[15:0];
        end else if (paddr_i == AddrRetrain) begin
          retrain_interval_o <= pwdata_i;
        end
      end
    end
  end

endmodule
