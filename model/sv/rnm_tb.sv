`timescale 1ns / 1fs
// Testbench: DC or tone input once a clock, DOUT to dout.txt and the lock to trace.txt
module rnm_tb;
  import rnm_params::*;

  logic start = 1'b0;
  real vin;
  logic tick, done, clock_begin, clock_end, dout;
  int clock;
  real mean_phase, vtune;
  int dout_file, trace_file;

  rnm_loop loop (
    .start, .vin, .tick, .done, .clock, .clock_begin, .clock_end, .dout, .mean_phase, .vtune
  );

  int vin_file;

  // a record once a clock from vin.txt, or DC plus a tone
  function automatic real stimulus(int k);
    real value;
    if (vin_record) begin
      if ($fscanf(vin_file, "%f", value) != 1) $fatal(1, "vin.txt ends before clock %0d", k);
      return value;
    end
    return vin_dc + tone_amplitude * $sin(6.283185307179586 * tone_frequency * real'(k) / fs);
  endfunction

  initial begin
    load("model.cfg");
    if (vin_record) vin_file = $fopen("vin.txt", "r");
    vin = stimulus(0);
    dout_file = $fopen("dout.txt", "w");
    if (trace) trace_file = $fopen("trace.txt", "w");
    // a pulse: the states start on its rise, the clocks on its fall
    #1 start = 1'b1;
    #1 start = 1'b0;
  end

  always @(posedge tick)
    if (clock_end && clock + 1 < clocks) vin <= stimulus(clock + 1);

  // registers hold the state at CLK rising until the first interval of the clock ends
  always @(negedge tick)
    if (clock_begin) begin
      $fwrite(dout_file, "%0d\n", dout);
      if (trace) $fwrite(trace_file, "%.9e %.9e\n", mean_phase, vtune);
    end

  always @(posedge done) begin
    $fclose(dout_file);
    if (trace) $fclose(trace_file);
    $display("rnm: %0d clocks", clocks);
    $finish;
  end

endmodule
