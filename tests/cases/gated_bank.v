// Register bank with a write enable

module gated_bank #(
  parameter WIDTH = 8
) (
  input clk,
  input rst_n,
  input en,
  input [WIDTH-1:0] d,
  output reg [WIDTH-1:0] q
);

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      q <= {WIDTH{1'b0}};
    else if (en)
      q <= d;

endmodule
