`timescale 1ns / 1fs
// Sum-node pole: each oscillator current follows its Gm and DAC target with time constant sum_tau.
// Over an interval the current is target + (level - target) exp(-s/sum_tau), s from its start.
module rnm_sum_node
  import rnm_params::*;
(
  input  logic start,
  input  logic tick,
  input  real  length,
  input  real  target_p,
  input  real  target_n,
  input  real  rest_p,
  input  real  rest_n,
  output real  level_p,
  output real  level_n
);

  real decay;

  always_comb decay = sum_tau > 0.0 ? $exp(-length / sum_tau) : 0.0;

  // the supply ramp ends with the DAC at zero, once the Gm stage has settled on the start state
  always @(negedge start) begin
    level_p = rest_p;
    level_n = rest_n;
  end

  always @(posedge tick) begin
    level_p <= target_p + (level_p - target_p) * decay;
    level_n <= target_n + (level_n - target_n) * decay;
  end

endmodule
