// Icarus smoke test of the ZQ calibration search
module zq_cal_smoke;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic cmp_short, cmp_sel, cmp_clk, cmp;
  logic [6:0] os_code;
  logic [5:0] pu_code, pd_code;
  logic busy, done;
  logic [2:0] error;
  int failures = 0;

  // Thresholds of the comparator stand-in
  int os_turn, pu_turn, pd_turn;

  always #2 clk = ~clk;

  brolane_zq_cal u_zq_cal (
    .clk_i(clk), .rst_ni(rst_n), .start_i(start),
    .cmp_short_o(cmp_short), .cmp_sel_o(cmp_sel), .cmp_clk_o(cmp_clk), .cmp_i(cmp),
    .os_code_o(os_code), .pu_code_o(pu_code), .pd_code_o(pd_code),
    .busy_o(busy), .done_o(done), .error_o(error)
  );

  always @(posedge cmp_clk) begin
    if (cmp_short) cmp <= (int'(os_code) >= os_turn);
    else if (!cmp_sel) cmp <= (int'(pu_code) >= pu_turn);
    else cmp <= !(int'(pd_code) >= pd_turn);
  end

  task automatic run(input int os_at, pu_at, pd_at, input logic [2:0] want_error,
                     input int want_os, want_pu, want_pd);
    os_turn = os_at;
    pu_turn = pu_at;
    pd_turn = pd_at;
    @(posedge clk) start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    @(posedge clk);
    wait (done);
    @(posedge clk);
    if (error !== want_error) begin
      $display("FAIL os %0d pu %0d pd %0d: error %b, expected %b", os_at, pu_at, pd_at, error, want_error);
      failures++;
    end else if (want_error == 3'b000 && (os_code != want_os || pu_code != want_pu || pd_code != want_pd)) begin
      $display("FAIL codes %0d %0d %0d, expected %0d %0d %0d", os_code, pu_code, pd_code, want_os, want_pu, want_pd);
      failures++;
    end
  endtask

  initial begin
    cmp = 1'b0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    // Normal searches, then each search pinned at either end
    run(70, 33, 29, 3'b000, 70, 33, 29);
    run(1, 1, 62, 3'b000, 1, 1, 62);
    run(0, 33, 29, 3'b001, 0, 0, 0);
    run(127, 33, 29, 3'b001, 0, 0, 0);
    run(200, 33, 29, 3'b001, 0, 0, 0);
    run(64, 0, 29, 3'b010, 0, 0, 0);
    run(64, 63, 29, 3'b010, 0, 0, 0);
    run(64, 99, 29, 3'b010, 0, 0, 0);
    run(64, 20, 0, 3'b100, 0, 0, 0);
    run(64, 20, 99, 3'b100, 0, 0, 0);

    $display("zq_cal_smoke failures = %0d", failures);
    if (failures != 0) $fatal(1, "ZQ calibration smoke test failed");
    $finish;
  end

endmodule
