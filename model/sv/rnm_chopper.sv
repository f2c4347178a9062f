`timescale 1ns / 1fs
// Input and output choppers, driven by CHOP retimed to CLK rising.
//
// The Gm tables are taken in both chopper states, so the choppers here only pick the table:
// straight (c0) or crossed (c1). The same state sets the DAC's chop XOR.
module rnm_chopper (
  input  logic start,
  input  logic tick,
  input  logic clock_end,
  input  logic chop,
  output logic chopr
);

  always @(posedge start) chopr = 1'b0;

  always @(posedge tick)
    if (clock_end) chopr <= chop;

endmodule
