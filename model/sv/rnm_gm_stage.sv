`timescale 1ns / 1fs
// Static transfer of the chopped Gm stage: current drawn from each timing node against vin
module rnm_gm_stage
  import rnm_params::*;
(
  input  real  vin,
  input  logic chopr,
  output real  current_p,
  output real  current_n
);

  always_comb begin
    current_p = interpolate(GM_VIN, chopr ? GM_IP_C1 : GM_IP_C0, vin);
    current_n = interpolate(GM_VIN, chopr ? GM_IN_C1 : GM_IN_C0, vin);
  end

endmodule
