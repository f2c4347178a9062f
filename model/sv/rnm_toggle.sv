`timescale 1ns / 1fs
// Toggle flop on an oscillator's wrap pulse; level is its state at the end of the interval
module rnm_toggle (
  input  logic start,
  input  logic tick,
  input  logic wrap,
  output logic state,
  output logic level
);

  always_comb level = state ^ wrap;

  always @(posedge start) state = 1'b0;

  always @(posedge tick)
    if (wrap) state <= ~state;

endmodule
