// brolane_logic with the clocks and a lane that follows a corner's pass table
module tb_brolane;
  import brolane_pkg::*;

  logic pclk = 1'b0;
  logic tx_clk = 1'b0;
  logic rx_free = 1'b0;
  logic rx_clk;
  logic tx_word_clk = 1'b0;
  logic rx_word_clk = 1'b0;
  logic rst_n = 1'b0;

  // Driven by the cocotb bench
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0] paddr = '0;
  logic [31:0] pwdata = '0;
  logic zq_cmp = 1'b0;
  logic stop_rx = 1'b0;
  logic inject_toggle = 1'b0;
  logic [3:0] inject_lane = '0;
  logic [DQ_LANES*WORD_BITS-1:0] tx_word = '0;

  logic [31:0] prdata;
  logic pready, pslverr;
  logic tx_ready, rx_valid, rx_rst;
  logic [LANES*SER_BITS-1:0] tx_data, rx_data;
  logic [SER_BITS-1:0] strobe_t, strobe_c;
  logic [DQ_LANES*WORD_BITS-1:0] rx_word;
  logic [DELAY_BITS-1:0] delay_code;
  logic [DELAY_CODES-2:0] delay_en;
  logic [DTRIM_BITS-1:0] dtrim;
  logic [ZQ_CODE_BITS-1:0] drv_pu, drv_pd, zq_pu, zq_pd;
  logic zq_short, zq_sel, zq_clk;
  logic [ZQ_OS_BITS-1:0] zq_os;

  always #2000 pclk = ~pclk;
  always #250 tx_clk = ~tx_clk;

  // rx_clk keeps a fixed phase to tx_clk, as a forwarded strobe does
  initial begin
    #173;
    forever #250 rx_free = ~rx_free;
  end

  // rx_clk runs only while the strobe runs and the divider is out of reset
  logic strobe_active = 1'b0;
  logic rx_run = 1'b0;

  always @(posedge tx_clk) strobe_active <= (strobe_t != '0);
  always @(rx_free or strobe_active or rx_rst or stop_rx) begin
    if (!rx_free) rx_run = strobe_active && !rx_rst && !stop_rx;
  end
  assign rx_clk = rx_free && rx_run;

  // Word clocks, divided by two from their byte clocks and rising with them. Blocking
  // assignments put their edges in the same step as the byte clock's, so flops on both clocks
  // sample before either updates.
  always @(posedge tx_clk) tx_word_clk = ~tx_word_clk;
  always @(posedge rx_clk) rx_word_clk = ~rx_word_clk;

  brolane_logic u_dut (
    .pclk_i(pclk),
    .rst_ni(rst_n),
    .tx_clk_i(tx_clk),
    .tx_word_clk_i(tx_word_clk),
    .rx_clk_i(rx_clk),
    .rx_word_clk_i(rx_word_clk),
    .psel_i(psel),
    .penable_i(penable),
    .pwrite_i(pwrite),
    .paddr_i(paddr),
    .pwdata_i(pwdata),
    .prdata_o(prdata),
    .pready_o(pready),
    .pslverr_o(pslverr),
    .tx_word_i(tx_word),
    .tx_ready_o(tx_ready),
    .tx_data_o(tx_data),
    .tx_strobe_t_o(strobe_t),
    .tx_strobe_c_o(strobe_c),
    .rx_data_i(rx_data),
    .rx_word_o(rx_word),
    .rx_valid_o(rx_valid),
    .rx_rst_o(rx_rst),
    .delay_code_o(delay_code),
    .delay_en_o(delay_en),
    .dtrim_o(dtrim),
    .drv_pu_code_o(drv_pu),
    .drv_pd_code_o(drv_pd),
    .zq_cmp_short_o(zq_short),
    .zq_cmp_sel_o(zq_sel),
    .zq_cmp_clk_o(zq_clk),
    .zq_cmp_i(zq_cmp),
    .zq_os_code_o(zq_os),
    .zq_pu_code_o(zq_pu),
    .zq_pd_code_o(zq_pd)
  );

  // Pass table: bit l passes the even sampler of lane l, bit 9 + l the odd one
  logic [2*LANES-1:0] pass_table [0:DELAY_CODES*(1<<DTRIM_BITS)-1];
  initial begin
    for (int i = 0; i < DELAY_CODES * (1 << DTRIM_BITS); i++) pass_table[i] = '1;
  end

  // Lane delays in whole bits, so that word alignment has work to do
  localparam int Base = 24;
  function automatic int lane_delay(int lane);
    return (lane * 5 + lane / 3) % 4;
  endfunction

  logic [LANES*64-1:0] stream = '0;
  always @(posedge tx_clk) begin
    for (int l = 0; l < LANES; l++) begin
      stream[l*64 +: 64] <= {tx_data[l*SER_BITS +: SER_BITS], stream[l*64 + SER_BITS +: 64 - SER_BITS]};
    end
  end

  // A failing sampler returns every bit it takes inverted
  logic inject_seen = 1'b0;
  always @(posedge rx_clk) begin
    logic [2*LANES-1:0] pass;
    logic [SER_BITS-1:0] bits;
    pass = (delay_code < DELAY_CODES) ? pass_table[delay_code * (1 << DTRIM_BITS) + dtrim] : '0;
    for (int l = 0; l < LANES; l++) begin
      bits = stream[l*64 + Base - lane_delay(l) +: SER_BITS];
      for (int j = 0; j < SER_BITS; j += 2) begin
        if (!pass[LANES + l]) bits[j] = ~bits[j];
        if (!pass[l]) bits[j + 1] = ~bits[j + 1];
      end
      if (inject_toggle != inject_seen && inject_lane == l) bits[3] = ~bits[3];
      rx_data[l*SER_BITS +: SER_BITS] <= bits;
    end
    inject_seen <= inject_toggle;
  end

  initial rx_data = '0;

endmodule
