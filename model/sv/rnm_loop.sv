`timescale 1ns / 1fs
// Whole modulator loop: Gm stage, sum node, oscillators, retimer, RZ DAC and phase lock.
//
// Every block holds its state over one interval of the timebase and is solved in closed form
// there, and all states move together on tick. DOUT is the XOR of both toggles sampled on
// CLK rising, and DOUT XOR the retimed CHOP steers the DAC in the next data half.
module rnm_loop (
  input  logic start,
  input  real  vin,
  output logic tick,
  output logic done,
  output int   clock,
  output logic clock_begin,
  output logic clock_end,
  output logic dout,
  output real  mean_phase,
  output real  vtune
);

  real length;
  logic clk, chop, chopr, data, half_end, fall_begin, steer;
  real vin_noise, vtune_noise, drive;
  real gm_p, gm_n, dac_p, dac_n, target_p, target_n, level_p, level_n;
  real lock_p, lock_n, lock_slope_p, lock_slope_n;
  logic wrap_p, wrap_n, toggle_p, toggle_n, level_toggle_p, level_toggle_n;
  real wrap_time_p, wrap_time_n, theta_p, theta_n;
  logic up_begin_p, dn_begin_p, up_begin_n, dn_begin_n;
  real up_time_p, dn_time_p, up_time_n, dn_time_n;
  real up_weight_p, dn_weight_p, up_weight_n, dn_weight_n, offset_weight;
  real pump_begin, pump_charge, pump_weighted, vtune_middle, slope_middle;

  rnm_timebase timebase (
    .start, .tick, .done, .length, .clock, .clk, .chop, .data,
    .clock_begin, .clock_end, .half_end, .fall_begin
  );

  rnm_noise noise (
    .start, .tick, .clock_end, .half_end, .vin_noise, .vtune_noise
  );

  // Gm stage, DAC and sum node
  rnm_chopper chopper (.start, .tick, .clock_end, .chop, .chopr);

  always_comb drive = vin + vin_noise;

  rnm_gm_stage gm_stage (.vin(drive), .chopr, .current_p(gm_p), .current_n(gm_n));

  always_comb steer = dout ^ chopr;

  rnm_dac dac (.data, .steer, .chopr, .current_p(dac_p), .current_n(dac_n));

  always_comb begin
    target_p = gm_p + dac_p;
    target_n = gm_n + dac_n;
  end

  rnm_sum_node sum_node (
    .start, .tick, .length, .target_p, .target_n, .rest_p(gm_p), .rest_n(gm_n),
    .level_p, .level_n
  );

  // Oscillators and retimer
  rnm_oscillator #(.RAMP(rnm_params::RAMP_P)) oscillator_p (
    .start, .tick, .length, .target(target_p), .level(level_p),
    .lock(lock_p), .lock_slope(lock_slope_p),
    .wrap(wrap_p), .wrap_time(wrap_time_p), .theta(theta_p)
  );

  rnm_oscillator #(.RAMP(rnm_params::RAMP_N)) oscillator_n (
    .start, .tick, .length, .target(target_n), .level(level_n),
    .lock(lock_n), .lock_slope(lock_slope_n),
    .wrap(wrap_n), .wrap_time(wrap_time_n), .theta(theta_n)
  );

  rnm_toggle toggle_flop_p (.start, .tick, .wrap(wrap_p), .state(toggle_p), .level(level_toggle_p));
  rnm_toggle toggle_flop_n (.start, .tick, .wrap(wrap_n), .state(toggle_n), .level(level_toggle_n));

  rnm_sampler sampler (
    .start, .tick, .clock_end, .toggle_p(level_toggle_p), .toggle_n(level_toggle_n), .dout
  );

  // Phase lock
  rnm_phase_detector detector_p (
    .start, .tick, .length, .fall_begin, .wrap(wrap_p), .wrap_time(wrap_time_p),
    .up_begin(up_begin_p), .dn_begin(dn_begin_p), .up_time(up_time_p), .dn_time(dn_time_p),
    .up_weight(up_weight_p), .dn_weight(dn_weight_p)
  );

  rnm_phase_detector detector_n (
    .start, .tick, .length, .fall_begin, .wrap(wrap_n), .wrap_time(wrap_time_n),
    .up_begin(up_begin_n), .dn_begin(dn_begin_n), .up_time(up_time_n), .dn_time(dn_time_n),
    .up_weight(up_weight_n), .dn_weight(dn_weight_n)
  );

  rnm_charge_pump charge_pump (
    .length, .up_begin_p, .dn_begin_p, .up_begin_n, .dn_begin_n,
    .up_time_p, .dn_time_p, .up_time_n, .dn_time_n,
    .up_weight_p, .dn_weight_p, .up_weight_n, .dn_weight_n, .offset_weight,
    .current_begin(pump_begin), .charge(pump_charge), .weighted(pump_weighted)
  );

  rnm_loop_filter loop_filter (
    .start, .tick, .length, .current_begin(pump_begin), .charge(pump_charge),
    .weighted(pump_weighted), .offset_weight, .vtune, .vtune_middle, .slope_middle
  );

  rnm_lock_sinks lock_sinks (
    .vtune_middle, .slope_middle, .noise(vtune_noise),
    .current_p(lock_p), .current_n(lock_n), .slope_p(lock_slope_p), .slope_n(lock_slope_n)
  );

  // mean phase at CLK rising, cycles past the clock's own edge
  always_comb mean_phase = (theta_p + theta_n) / 2.0 - real'(clock);

endmodule
