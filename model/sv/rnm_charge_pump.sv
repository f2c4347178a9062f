`timescale 1ns / 1fs
// Both detectors' pumps and the constant offset sink into vtune: the charge of the interval,
// the same weighted by the filter's decay, and the current at the interval's start
module rnm_charge_pump
  import rnm_params::*;
(
  input  real  length,
  input  logic up_begin_p,
  input  logic dn_begin_p,
  input  logic up_begin_n,
  input  logic dn_begin_n,
  input  real  up_time_p,
  input  real  dn_time_p,
  input  real  up_time_n,
  input  real  dn_time_n,
  input  real  up_weight_p,
  input  real  dn_weight_p,
  input  real  up_weight_n,
  input  real  dn_weight_n,
  input  real  offset_weight,
  output real  current_begin,
  output real  charge,
  output real  weighted
);

  always_comb begin
    current_begin = (up_begin_p ? pump_up_p : 0.0) - (dn_begin_p ? pump_dn_p : 0.0)
                    + (up_begin_n ? pump_up_n : 0.0) - (dn_begin_n ? pump_dn_n : 0.0)
                    - pump_offset;
    charge = pump_up_p * up_time_p - pump_dn_p * dn_time_p
             + pump_up_n * up_time_n - pump_dn_n * dn_time_n
             - pump_offset * length;
    weighted = pump_up_p * up_weight_p - pump_dn_p * dn_weight_p
               + pump_up_n * up_weight_n - pump_dn_n * dn_weight_n
               - pump_offset * offset_weight;
  end

endmodule
