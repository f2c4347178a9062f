`timescale 1ns / 1fs
// Return-to-zero current DAC: its change of both oscillator currents from the zero state
module rnm_dac
  import rnm_params::*;
(
  input  logic data,
  input  logic steer,
  input  logic chopr,
  output real  current_p,
  output real  current_n
);

  always_comb begin
    if (!data) begin
      current_p = 0.0;
      current_n = 0.0;
    end else begin
      case ({chopr, steer})
        2'b00: begin current_p = dac_lo_p_c0; current_n = dac_lo_n_c0; end
        2'b01: begin current_p = dac_hi_p_c0; current_n = dac_hi_n_c0; end
        2'b10: begin current_p = dac_lo_p_c1; current_n = dac_lo_n_c1; end
        default: begin current_p = dac_hi_p_c1; current_n = dac_hi_n_c1; end
      endcase
    end
  end

endmodule
