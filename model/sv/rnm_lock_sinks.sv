`timescale 1ns / 1fs
// Lock sinks on vtune: the extra current drawn from each oscillator, and its rate of change
module rnm_lock_sinks
  import rnm_params::*;
(
  input  real vtune_middle,
  input  real slope_middle,
  input  real noise,
  output real current_p,
  output real current_n,
  output real slope_p,
  output real slope_n
);

  always_comb begin : sinks
    real gate;
    gate = vtune_middle + noise;
    current_p = interpolate(LOCK_VTUNE, LOCK_IP, gate);
    current_n = interpolate(LOCK_VTUNE, LOCK_IN, gate);
    slope_p = slope(LOCK_VTUNE, LOCK_IP, gate) * slope_middle;
    slope_n = slope(LOCK_VTUNE, LOCK_IN, gate) * slope_middle;
  end

endmodule
