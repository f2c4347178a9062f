`timescale 1ns / 1fs
// Loop filter: R in series with C1, and C2, from vtune to ground.
//
// The state is the total charge C1 v1 + C2 v2 and the voltage across R. The total takes the
// interval's charge, and the voltage across R relaxes with R C1 C2 / (C1 + C2) while each
// pump pulse adds to it by its weighted on-time, so both are exact at the interval's end.
// The middle of the interval is predicted with the pump state at its start, for the lock sinks.
module rnm_loop_filter
  import rnm_params::*;
(
  input  logic start,
  input  logic tick,
  input  real  length,
  input  real  current_begin,
  input  real  charge,
  input  real  weighted,
  output real  offset_weight,
  output real  vtune,
  output real  vtune_middle,
  output real  slope_middle
);

  real total, across;
  real capacitance, time_constant;

  always @(posedge start) begin
    capacitance = filter_c1 + filter_c2;
    time_constant = filter_r * filter_c1 * filter_c2 / capacitance;
    total = capacitance * vtune_start;
    across = 0.0;
  end

  always_comb offset_weight = 1.0 - $exp(-length / time_constant);

  always_comb begin : middle
    real settled, left;
    vtune = (total + filter_c1 * across) / capacitance;
    settled = current_begin * filter_r * filter_c1 / capacitance;
    left = (across - settled) * $exp(-length / (2.0 * time_constant));
    vtune_middle = (total + current_begin * length / 2.0 + filter_c1 * (settled + left)) / capacitance;
    slope_middle = (current_begin - filter_c1 * left / time_constant) / capacitance;
  end

  always @(posedge tick) begin
    total <= total + charge;
    across <= across * $exp(-length / time_constant) + weighted * filter_r * filter_c1 / capacitance;
  end

endmodule
