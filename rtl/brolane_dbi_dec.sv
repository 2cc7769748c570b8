// DBI-AC decoder: a unit interval received with DBI high is inverted back
module brolane_dbi_dec #(
  parameter int DQ = 8,
  parameter int WIDTH = 16
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic valid_i,
  input  logic enable_i,
  input  logic [DQ*WIDTH-1:0] data_i,
  input  logic [WIDTH-1:0] dbi_i,
  output logic valid_o,
  output logic [DQ*WIDTH-1:0] data_o
);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      valid_o <= 1'b0;
      data_o <= '0;
    end else begin
      valid_o <= valid_i;
      if (valid_i) begin
        for (int l = 0; l < DQ; l++) begin
          data_o[l*WIDTH +: WIDTH] <= data_i[l*WIDTH +: WIDTH] ^ (enable_i ? dbi_i : '0);
        end
      end
    end
  end

endmodule
