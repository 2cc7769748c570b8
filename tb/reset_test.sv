// Reset test: every output of brolane_logic must be known during reset and after it
module reset_test;
  import brolane_pkg::*;

  logic pclk = 1'b0, tx_clk = 1'b0, rx_clk = 1'b0;
  logic tx_word_clk = 1'b0, rx_word_clk = 1'b0;
  logic rx_run = 1'b0;
  logic rst_n;

  logic [31:0] prdata;
  logic pready, pslverr, tx_ready, rx_valid, rx_rst;
  logic [LANES*SER_BITS-1:0] tx_data;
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
  always #250 rx_clk = rx_run ? ~rx_clk : 1'b0;
  always @(posedge tx_clk) tx_word_clk = ~tx_word_clk;
  always @(posedge rx_clk) rx_word_clk = ~rx_word_clk;

  brolane_logic u_dut (
    .pclk_i(pclk), .rst_ni(rst_n), .tx_clk_i(tx_clk), .tx_word_clk_i(tx_word_clk),
    .rx_clk_i(rx_clk), .rx_word_clk_i(rx_word_clk),
    .psel_i(1'b0), .penable_i(1'b0), .pwrite_i(1'b0), .paddr_i(8'h04), .pwdata_i('0),
    .prdata_o(prdata), .pready_o(pready), .pslverr_o(pslverr),
    .tx_word_i('0), .tx_ready_o(tx_ready), .tx_data_o(tx_data),
    .tx_strobe_t_o(strobe_t), .tx_strobe_c_o(strobe_c),
    .rx_data_i('0), .rx_word_o(rx_word), .rx_valid_o(rx_valid), .rx_rst_o(rx_rst),
    .delay_code_o(delay_code), .delay_en_o(delay_en), .dtrim_o(dtrim),
    .drv_pu_code_o(drv_pu), .drv_pd_code_o(drv_pd),
    .zq_cmp_short_o(zq_short), .zq_cmp_sel_o(zq_sel), .zq_cmp_clk_o(zq_clk), .zq_cmp_i(1'b0),
    .zq_os_code_o(zq_os), .zq_pu_code_o(zq_pu), .zq_pd_code_o(zq_pd)
  );

  // Outputs found unknown in any of the checks, each counted once
  int unknown = 0;
  string names = "";
  logic [31:0] seen = '0;
  int port;

  task automatic check(string name, logic bad);
    if (bad && !seen[port]) begin
      seen[port] = 1'b1;
      unknown++;
      names = {names, " ", name};
    end
    port++;
  endtask

  task automatic check_all();
    port = 0;
    check("prdata_o", $isunknown(prdata));
    check("pready_o", $isunknown(pready));
    check("pslverr_o", $isunknown(pslverr));
    check("tx_ready_o", $isunknown(tx_ready));
    check("tx_data_o", $isunknown(tx_data));
    check("tx_strobe_t_o", $isunknown(strobe_t));
    check("tx_strobe_c_o", $isunknown(strobe_c));
    check("rx_word_o", $isunknown(rx_word));
    check("rx_valid_o", $isunknown(rx_valid));
    check("rx_rst_o", $isunknown(rx_rst));
    check("delay_code_o", $isunknown(delay_code));
    check("delay_en_o", $isunknown(delay_en));
    check("dtrim_o", $isunknown(dtrim));
    check("drv_pu_code_o", $isunknown(drv_pu));
    check("drv_pd_code_o", $isunknown(drv_pd));
    check("zq_cmp_short_o", $isunknown(zq_short));
    check("zq_cmp_sel_o", $isunknown(zq_sel));
    check("zq_cmp_clk_o", $isunknown(zq_clk));
    check("zq_os_code_o", $isunknown(zq_os));
    check("zq_pu_code_o", $isunknown(zq_pu));
    check("zq_pd_code_o", $isunknown(zq_pd));
  endtask

  initial begin
    rst_n = 1'b0;

    // In reset with no clock edge yet and rx_clk stopped, as before the strobe runs
    #1;
    check_all();

    // Still in reset with every clock running
    rx_run = 1'b1;
    #20000;
    check_all();

    // After release, once each domain has left its reset synchroniser
    rst_n = 1'b1;
    #20000;
    check_all();

    $display("reset_checks = 3");
    $display("reset_unknown_outputs = %0d", unknown);
    if (unknown != 0) $display("unknown:%s", names);
    $finish;
  end

endmodule
