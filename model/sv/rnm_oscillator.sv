`timescale 1ns / 1fs
// Current-controlled relaxation oscillator.
//
// The ramp runs at rate(I) cycles per second, where 1/rate = 1/f(I) - osc_dead from the
// frequency table, and the ramp restarts osc_dead after each wrap. Over an interval the current
// is target + (level - target) exp(-s/tau) + lock + lock_slope (s - length/2), and the rate is
// taken on the table's tangent at the interval's middle current, so the ramp progress is a
// closed form in s and the wrap instant is found by a bracketed Newton search.
module rnm_oscillator
  import rnm_params::*;
#(
  parameter int RAMP = RAMP_P
) (
  input  logic start,
  input  logic tick,
  input  real  length,
  input  real  target,
  input  real  level,
  input  real  lock,
  input  real  lock_slope,
  output logic wrap,
  output real  wrap_time,
  output real  theta
);

  localparam int SEARCH_STEPS = 10;

  real phase, hold;
  longint wraps;
  real next_phase, next_hold, current_middle;
  logic stalled, twice;

  // progress c0 s + c1 s^2 + c2 (1 - exp(-s/tau)) and its rate
  function automatic real cycles(real s, real c0, real c1, real c2);
    return c0 * s + c1 * s * s + (sum_tau > 0.0 ? c2 * (1.0 - $exp(-s / sum_tau)) : 0.0);
  endfunction

  function automatic real rate(real s, real c0, real c1, real c2);
    return c0 + 2.0 * c1 * s + (sum_tau > 0.0 ? c2 / sum_tau * $exp(-s / sum_tau) : 0.0);
  endfunction

  always_comb begin : progress
    real base, step_size, middle, rate_middle, gain;
    real c0, c1, c2;
    real begin_at, goal, low, high, s, error, restart;

    // tangent of the rate table at the middle current
    base = target + lock - lock_slope * length / 2.0;
    step_size = sum_tau > 0.0 ? level - target : 0.0;
    middle = base + lock_slope * length / 2.0
             + (sum_tau > 0.0 ? step_size * $exp(-length / (2.0 * sum_tau)) : 0.0);
    rate_middle = interpolate(OSC_I, RAMP, middle);
    gain = slope(OSC_I, RAMP, middle);
    c0 = rate_middle + gain * (base - middle);
    c1 = gain * lock_slope / 2.0;
    c2 = gain * step_size * sum_tau;

    current_middle = middle;
    stalled = rate(0.0, c0, c1, c2) <= 0.0 || rate(length, c0, c1, c2) <= 0.0;

    begin_at = hold < length ? hold : length;
    goal = cycles(begin_at, c0, c1, c2) + 1.0 - phase;
    wrap = hold < length && cycles(length, c0, c1, c2) >= goal;
    wrap_time = length;
    twice = 1'b0;
    next_phase = phase;
    next_hold = hold > length ? hold - length : 0.0;

    if (wrap) begin
      low = begin_at;
      high = length;
      s = begin_at + (1.0 - phase) / rate(begin_at, c0, c1, c2);
      if (s > high) s = high;
      for (int search = 0; search < SEARCH_STEPS; search++) begin
        error = cycles(s, c0, c1, c2) - goal;
        if (error > 0.0) high = s;
        else low = s;
        s = s - error / rate(s, c0, c1, c2);
        if (s <= low || s >= high) s = (low + high) / 2.0;
      end
      wrap_time = s;

      restart = s + osc_dead;
      if (restart < length) begin
        next_phase = cycles(length, c0, c1, c2) - cycles(restart, c0, c1, c2);
        next_hold = 0.0;
      end else begin
        next_phase = 0.0;
        next_hold = restart - length;
      end
      twice = next_phase >= 1.0;
    end else if (hold < length) begin
      next_phase = phase + cycles(length, c0, c1, c2) - cycles(begin_at, c0, c1, c2);
    end
  end

  // Phase in clock cycles, 0 at a wrap: inside the dead window it is the time since the wrap,
  // on the ramp the dead window plus the ramp's share of the rest of the cycle
  always_comb
    theta = real'(wraps) + (hold > 0.0 ? (osc_dead - hold) * fs
                                       : osc_dead * fs + phase * (1.0 - osc_dead * fs));

  always @(posedge start) begin
    phase = 0.0;
    hold = 0.0;
    wraps = 0;
  end

  // checked on tick, once the interval's inputs have settled
  always @(posedge tick) begin
    if (stalled)
      $fatal(1, "oscillator current %g A is outside the range of the frequency table", current_middle);
    if (twice) $fatal(1, "two wraps in one interval; raise steps_per_half");
    phase <= next_phase;
    hold <= next_hold;
    wraps <= wraps + (wrap ? 1 : 0);
  end

endmodule
