`timescale 1ns/1ns

module logic_hung_tb;
  logic clk = 1'b0;
  always #500 clk = ~clk;
endmodule
