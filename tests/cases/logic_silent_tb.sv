`timescale 1ns/1ns

module logic_silent_tb;
  initial begin
    #1000;
    $display("stopped before its summary");
    $finish;
  end
endmodule
