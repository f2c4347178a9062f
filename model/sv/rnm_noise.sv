`timescale 1ns / 1fs
// Seeded white noise at the input (once a clock) and at the lock sinks' gates (once a half clock)
module rnm_noise
  import rnm_params::*;
(
  input  logic start,
  input  logic tick,
  input  logic clock_end,
  input  logic half_end,
  output real  vin_noise,
  output real  vtune_noise
);

  localparam int INPUT = 0;
  localparam int VTUNE = 1;

  longint unsigned state [2];

  function automatic longint unsigned scramble(longint unsigned value);
    value = (value ^ (value >> 30)) * 64'hbf58476d1ce4e5b9;
    value = (value ^ (value >> 27)) * 64'h94d049bb133111eb;
    return value ^ (value >> 31);
  endfunction

  // xorshift64*, open interval (0, 1)
  function automatic real uniform(int stream);
    longint unsigned value;
    value = state[stream];
    value = value ^ (value >> 12);
    value = value ^ (value << 25);
    value = value ^ (value >> 27);
    state[stream] = value;
    value = value * 64'h2545f4914f6cdd1d;
    return (real'(value >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller, one draw of two uniforms a sample
  function automatic real gaussian(int stream);
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform(stream)));
    angle = 6.283185307179586 * uniform(stream);
    return radius * $cos(angle);
  endfunction

  real input_rms, vtune_rms;

  always @(posedge start) begin
    state[INPUT] = scramble(64'(seed) * 2 + 1) | 64'h1;
    state[VTUNE] = scramble(64'(seed) * 2 + 2) | 64'h1;
    input_rms = noise_input * $sqrt(fs / 2.0);
    vtune_rms = noise_vtune * $sqrt(fs);
    vin_noise = input_rms * gaussian(INPUT);
    vtune_noise = vtune_rms * gaussian(VTUNE);
  end

  always @(posedge tick) begin
    if (clock_end) vin_noise <= input_rms * gaussian(INPUT);
    if (half_end) vtune_noise <= vtune_rms * gaussian(VTUNE);
  end

endmodule
