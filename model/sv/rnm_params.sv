`timescale 1ns / 1fs
// Loop parameters and run settings, read at time 0 from model.cfg (written by model/rnm.py)
package rnm_params;

  localparam int TABLE_SIZE = 1024;
  localparam int NAME_BITS = 8 * 32;

  // tables
  localparam int GM_VIN = 0;
  localparam int GM_IP_C0 = 1;
  localparam int GM_IN_C0 = 2;
  localparam int GM_IP_C1 = 3;
  localparam int GM_IN_C1 = 4;
  localparam int LOCK_VTUNE = 5;
  localparam int LOCK_IP = 6;
  localparam int LOCK_IN = 7;
  localparam int OSC_I = 8;
  localparam int OSC_FP = 9;
  localparam int OSC_FN = 10;
  localparam int RAMP_P = 11;
  localparam int RAMP_N = 12;
  localparam int TABLES = 13;

  real table_value [TABLES][TABLE_SIZE];
  int table_size [TABLES];

  // loop
  real fs, vdd;
  int chop_clocks;
  real dac_hi_p_c0, dac_hi_n_c0, dac_hi_p_c1, dac_hi_n_c1;
  real dac_lo_p_c0, dac_lo_n_c0, dac_lo_p_c1, dac_lo_n_c1;
  real dac_rise_delay, dac_fall_delay, sum_tau, osc_dead;
  real pump_up_p, pump_dn_p, pump_up_n, pump_dn_n, pump_offset, pfd_reset;
  real filter_r, filter_c1, filter_c2, vtune_start;
  real noise_input, noise_vtune;

  // run
  int clocks, steps_per_half, seed, trace, vin_record;
  real vin_dc, tone_amplitude, tone_frequency;

  // Piecewise-linear lookup, extended straight past both ends of the axis
  function automatic int segment(int axis, real x);
    int low, high, middle;
    low = 0;
    high = table_size[axis] - 1;
    for (int step = 0; step < 12 && high - low > 1; step++) begin
      middle = (low + high) / 2;
      if (table_value[axis][middle] <= x) low = middle;
      else high = middle;
    end
    return low;
  endfunction

  function automatic real slope(int axis, int values, real x);
    int low;
    low = segment(axis, x);
    return (table_value[values][low + 1] - table_value[values][low])
           / (table_value[axis][low + 1] - table_value[axis][low]);
  endfunction

  function automatic real interpolate(int axis, int values, real x);
    int low;
    low = segment(axis, x);
    return table_value[values][low] + (x - table_value[axis][low]) * slope(axis, values, x);
  endfunction

  function automatic int table_index(logic [NAME_BITS-1:0] name);
    case (name)
      "gm_vin": return GM_VIN;
      "gm_ip_c0": return GM_IP_C0;
      "gm_in_c0": return GM_IN_C0;
      "gm_ip_c1": return GM_IP_C1;
      "gm_in_c1": return GM_IN_C1;
      "lock_vtune": return LOCK_VTUNE;
      "lock_ip": return LOCK_IP;
      "lock_in": return LOCK_IN;
      "osc_i": return OSC_I;
      "osc_fp": return OSC_FP;
      "osc_fn": return OSC_FN;
      default: return -1;
    endcase
  endfunction

  function automatic logic set_scalar(logic [NAME_BITS-1:0] name, real value);
    case (name)
      "fs": fs = value;
      "chop_clocks": chop_clocks = int'(value);
      "vdd": vdd = value;
      "dac_hi_p_c0": dac_hi_p_c0 = value;
      "dac_hi_n_c0": dac_hi_n_c0 = value;
      "dac_hi_p_c1": dac_hi_p_c1 = value;
      "dac_hi_n_c1": dac_hi_n_c1 = value;
      "dac_lo_p_c0": dac_lo_p_c0 = value;
      "dac_lo_n_c0": dac_lo_n_c0 = value;
      "dac_lo_p_c1": dac_lo_p_c1 = value;
      "dac_lo_n_c1": dac_lo_n_c1 = value;
      "dac_rise_delay": dac_rise_delay = value;
      "dac_fall_delay": dac_fall_delay = value;
      "sum_tau": sum_tau = value;
      "osc_dead": osc_dead = value;
      "pump_up_p": pump_up_p = value;
      "pump_dn_p": pump_dn_p = value;
      "pump_up_n": pump_up_n = value;
      "pump_dn_n": pump_dn_n = value;
      "pump_offset": pump_offset = value;
      "pfd_reset": pfd_reset = value;
      "filter_r": filter_r = value;
      "filter_c1": filter_c1 = value;
      "filter_c2": filter_c2 = value;
      "vtune_start": vtune_start = value;
      "noise_input": noise_input = value;
      "noise_vtune": noise_vtune = value;
      "clocks": clocks = int'(value);
      "steps_per_half": steps_per_half = int'(value);
      "seed": seed = int'(value);
      "trace": trace = int'(value);
      "vin_record": vin_record = int'(value);
      "vin_dc": vin_dc = value;
      "tone_amplitude": tone_amplitude = value;
      "tone_frequency": tone_frequency = value;
      default: return 1'b0;
    endcase
    return 1'b1;
  endfunction

  // Each line is "name count v1 .. vcount"; the driver has checked names and values already
  task automatic load(input logic [NAME_BITS-1:0] path);
    int file, count, index, found;
    logic [NAME_BITS-1:0] name;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %0s", path);
    noise_vtune = 0.0;
    for (int entry = 0; entry < 200; entry++) begin
      found = $fscanf(file, "%s %d", name, count);
      if (found != 2) break;
      index = table_index(name);
      if (index >= 0 && count > TABLE_SIZE) $fatal(1, "table %0s is longer than %0d", name, TABLE_SIZE);
      if (index < 0 && count != 1) $fatal(1, "%0s: unknown table", name);
      if (index >= 0) table_size[index] = count;
      for (int position = 0; position < count; position++) begin
        if ($fscanf(file, "%f", value) != 1) $fatal(1, "%0s: value %0d is missing", name, position);
        if (index >= 0) table_value[index][position] = value;
        else if (!set_scalar(name, value)) $fatal(1, "%0s: unknown name", name);
      end
    end
    $fclose(file);

    // ramp rate against current, the frequency table less the dead window
    table_size[RAMP_P] = table_size[OSC_I];
    table_size[RAMP_N] = table_size[OSC_I];
    for (int position = 0; position < table_size[OSC_I]; position++) begin
      table_value[RAMP_P][position] = 1.0 / (1.0 / table_value[OSC_FP][position] - osc_dead);
      table_value[RAMP_N][position] = 1.0 / (1.0 / table_value[OSC_FN][position] - osc_dead);
    end
  endtask

endpackage
