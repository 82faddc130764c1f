`timescale 1ns/1ns

// 1 ns precision, because ngspice can retry a rejected step after Icarus has
// advanced to it, and the bridge reports any backup longer than one precision
// unit as a time reversal, which voids the run

// d_cosim maps its port list onto each vector msb first, so the bridge lists wake, rst_n, clk and then valid, data
module kw_manchester_cosim (
  input  logic [2:0] in,
  output logic [1:0] out
);

  kw_manchester decoder (
    .clk(in[0]),
    .rst_n(in[1]),
    .wake(in[2]),
    .data(out[0]),
    .valid(out[1])
  );

endmodule
