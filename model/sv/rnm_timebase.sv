`timescale 1ns / 1fs
// CLK, the bench's CHOP and the model's time steps.
//
// Every half clock is cut into steps_per_half equal intervals, after a first one that ends
// where the DAC switches (dac_rise_delay after CLK rising, dac_fall_delay after CLK falling).
// The blocks hold their state for one interval and solve it in closed form, and every state
// is updated on the rising edge of tick, which marks the end of an interval. The flags
// describe the interval now running. tick falls in the middle of every interval, where the
// testbench reads the state that the interval started with.
module rnm_timebase
  import rnm_params::*;
(
  input  logic start,
  output logic tick = 1'b1,
  output logic done,
  output real  length,
  output int   clock,
  output logic clk,
  output logic chop,
  output logic data,
  output logic clock_begin,
  output logic clock_end,
  output logic half_end,
  output logic fall_begin
);

  int low, piece;

  function automatic real delay_of(int half_index);
    return half_index ? dac_fall_delay : dac_rise_delay;
  endfunction

  function automatic int pieces_of(int half_index);
    return steps_per_half + (delay_of(half_index) > 0.0 ? 1 : 0);
  endfunction

  function automatic real length_of(int half_index, int piece_index);
    real half, delay;
    half = 0.5 / fs;
    delay = delay_of(half_index);
    if (delay <= 0.0) return half / steps_per_half;
    return piece_index == 0 ? delay : (half - delay) / steps_per_half;
  endfunction

  // CHOP from the bench moves on CLK falling, so its retimed copy moves on the next rise
  always_comb begin
    length = length_of(low, piece);
    clk = !low;
    chop = ((clock + low) / (chop_clocks / 2)) % 2;
    data = low ? (delay_of(1) > 0.0 && piece == 0) : (delay_of(0) <= 0.0 || piece > 0);
    clock_begin = !low && piece == 0;
    fall_begin = low && piece == 0;
    half_end = piece == pieces_of(low) - 1;
    clock_end = low && half_end;
  end

  always @(posedge start) begin
    clock = 0;
    low = 0;
    piece = 0;
  end

  always @(posedge tick)
    if (!half_end) begin
      piece <= piece + 1;
    end else begin
      piece <= 0;
      low <= 1 - low;
      if (low) clock <= clock + 1;
    end

  // tick: the same sequence of intervals, with its own counters
  initial begin
    done = 1'b0;
    @(negedge start);
    for (int k = 0; k < clocks; k++)
      for (int half_index = 0; half_index < 2; half_index++)
        for (int piece_index = 0; piece_index < pieces_of(half_index); piece_index++) begin
          #(length_of(half_index, piece_index) * 0.5e9) tick = 1'b0;
          #(length_of(half_index, piece_index) * 0.5e9) tick = 1'b1;
        end
    done = 1'b1;
  end

endmodule
