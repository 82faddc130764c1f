`timescale 1ns/1ns

// The host side of the decode testbenches: its 1 MHz clock and the decoder,
// run together in Icarus under ngspice's d_cosim bridge.
//
// The clock runs here rather than as an analog source, because every edge of
// an analog clock costs the solver steps (a quarter of a decode run's time points) while an edge inside the cosimulation costs none: d_cosim advances
// Icarus to each accepted time point and cuts a step only when data or valid
// changes. It rises at 0.25 us and every 1 us after, as the host's did.
//
// 1 ns precision, because ngspice can retry a rejected step after Icarus has
// advanced to it, and the bridge reports any backup longer than one precision
// unit as a time reversal, which voids the run.

// d_cosim maps its port list onto each vector msb first, so the bridge lists
// wake and rst_n, and then valid and data
module kw_decoder_host (
  input  logic [1:0] in,
  output logic [1:0] out
);

  logic clk = 1'b0;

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
