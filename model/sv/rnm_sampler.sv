`timescale 1ns / 1fs
// Sampling DFFs on CLK rising and their XOR
module rnm_sampler (
  input  logic start,
  input  logic tick,
  input  logic clock_end,
  input  logic toggle_p,
  input  logic toggle_n,
  output logic dout
);

  logic sample_p, sample_n;

  always_comb dout = sample_p ^ sample_n;

  always @(posedge start) begin
    sample_p = 1'b0;
    sample_n = 1'b0;
  end

  always @(posedge tick)
    if (clock_end) begin
      sample_p <= toggle_p;
      sample_n <= toggle_n;
    end

endmodule
