`timescale 1ns/1ns

// 1 ns precision, because ngspice can retry a rejected step after Icarus has
// advanced to it, and the bridge reports any backup longer than one precision
// unit as a time reversal, which voids the run

// the host clock runs here and not as an analog source, because each edge of
// an analog clock costs the solver steps and an edge in Icarus costs none

// d_cosim maps its port list onto each vector msb first, so the bridge lists
// wake and rst_n, and then valid and data
module kw_decoder_host (
  input  logic [1:0] in,
  output logic [1:0] out
);

  logic clk = 1'b0;

  // rises at 0.25 us and every 1 us after
  initial begin
    #250 clk = 1'b1;
    forever #500 clk = ~clk;
  end

  kw_manchester decoder (
    .clk(clk),
    .rst_n(in[0]),
    .wake(in[1]),
    .data(out[0]),
    .valid(out[1])
  );

endmodule
