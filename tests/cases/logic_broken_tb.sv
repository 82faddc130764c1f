`timescale 1ns/1ns

module logic_broken_tb;
  logic clk = 1'b0
  initial $finish;
endmodule
