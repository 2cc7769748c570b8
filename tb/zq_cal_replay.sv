// Runs brolane_zq_cal against tables measured on transistors: the reference, V(zq) by
// pull-up code, V(mid) by pull-up and pull-down code, the comparator threshold by os_code and
// the shorted comparator's decision by os_code.
`timescale 1ns / 1ps

module zq_cal_replay #(
  parameter int OsBits = 8
);

  localparam int CodeBits = 6;
  localparam int Codes = 1 << CodeBits;
  localparam int OsCodes = 1 << OsBits;
  localparam int MaxCycles = 200000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic cmp_short, cmp_sel, cmp_clk;
  logic cmp = 1'b0;
  logic [OsBits-1:0] os_code;
  logic [CodeBits-1:0] pu_code, pd_code;
  logic busy, done;
  logic [2:0] error;

  real reference;
  real zq [Codes];
  real mid [Codes * Codes];
  real threshold [OsCodes];
  real shorted [OsCodes];
  int decisions = 0;

  brolane_zq_cal #(
    .CODE_BITS(CodeBits),
    .OS_BITS(OsBits)
  ) u_zq_cal (
    .clk_i(clk),
    .rst_ni(rst_n),
    .start_i(start),
    .cmp_short_o(cmp_short),
    .cmp_sel_o(cmp_sel),
    .cmp_clk_o(cmp_clk),
    .cmp_i(cmp),
    .os_code_o(os_code),
    .pu_code_o(pu_code),
    .pd_code_o(pd_code),
    .busy_o(busy),
    .done_o(done),
    .error_o(error)
  );

  // pclk, 250 MHz
  always #2 clk = ~clk;

  // Comparator: 1 when the input difference lies above the threshold at this os_code
  always @(posedge cmp_clk) begin
    real difference;
    // Shorted inputs see no source resistance, so they are answered from their own decisions
    if (cmp_short) cmp <= shorted[os_code] > 0.5;
    else begin
      if (cmp_sel) difference = mid[pu_code * Codes + pd_code] - reference;
      else difference = zq[pu_code] - reference;
      cmp <= difference > threshold[os_code];
    end
    decisions++;
  end

  task automatic read_tables();
    string path;
    int fd;
    if (!$value$plusargs("tables=%s", path)) $fatal(1, "no +tables=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    if ($fscanf(fd, "%f", reference) != 1) $fatal(1, "garbled reference");
    for (int i = 0; i < Codes; i++) if ($fscanf(fd, "%f", zq[i]) != 1) $fatal(1, "garbled zq table");
    for (int i = 0; i < Codes * Codes; i++) if ($fscanf(fd, "%f", mid[i]) != 1) $fatal(1, "garbled mid table");
    for (int i = 0; i < OsCodes; i++) if ($fscanf(fd, "%f", threshold[i]) != 1) $fatal(1, "garbled threshold table");
    for (int i = 0; i < OsCodes; i++) if ($fscanf(fd, "%f", shorted[i]) != 1) $fatal(1, "garbled shorted table");
    $fclose(fd);
  endtask

  initial begin
    int cycles;
    read_tables();
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    repeat (2) @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    cycles = 0;
    while (!done && cycles < MaxCycles) begin
      @(posedge clk);
      cycles++;
    end
    $display("result done=%0d os=%0d pu=%0d pd=%0d error=%0d decisions=%0d", done, os_code, pu_code, pd_code,
             error, decisions);
    $finish;
  end

endmodule
