Crossings of the ranges
=======================

The locked corners are tt, ss_cold (ss, 1.62 V, 0 C, high res and cap) and ff_hot (ff, 1.98 V,
70 C, low res and cap). The crossings pair the ranges the other way round, and
``crossings/crossings.toml`` adds them as corners on top of the front end's own configuration:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply, temperature
     - Resistors, capacitors
   * - ss_cold_high
     - ss
     - 1.98 V, 0 C
     - typical
   * - ff_hot_low
     - ff
     - 1.62 V, 70 C
     - typical
   * - ss_rc_low
     - ss
     - 1.62 V, 0 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V, 70 C
     - high
   * - sf_cold
     - sf
     - 1.62 V, 0 C
     - typical
   * - fs_hot
     - fs
     - 1.98 V, 70 C
     - typical

``make crossings`` runs each block's shortest bench once at each crossing (headroom for bias,
gm_stage and dac; noise; hold for phase_lock; oscillator for the pair; flops for the retimer)
and writes every figure to ``doc/crossings.csv``, which it generates. It runs two benches at a
time and starts the flop bench first, which costs 5 to 15 CPU-minutes a corner. CI does not run
it.

Results
-------

From ``make crossings`` on commit 64d5856, 2026-12-22 (36 minutes of wall time and 51
CPU-minutes), on the schematic of every block except the oscillator pair, which is extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm (V)
     - Tail VSD (V)
     - Pair margin (V)
     - DAC-side diode, data half at 20 mV (nA)
     - Full scale (mV)
     - input_noise (uVrms)
     - Droop (% of f0)
     - Oscillator: nonlinearity (%), f0/fs, dead time (ns)
     - toggle_faults
   * - ss_cold_high
     - 0.622
     - 0.615
     - 0.525
     - 90.6
     - 19.0
     - 4.25
     - 0.0003
     - 0.54, 0.83, 25.6
     - 0
   * - ff_hot_low
     - 0.541
     - 0.597
     - 0.204
     - 121.6
     - 23.1
     - 5.70
     - 0.023
     - 1.05, 1.00, 33.5
     - 0
   * - ss_rc_low
     - 0.619
     - 0.262
     - 0.527
     - 71.4
     - 19.6
     - 4.33
     - 0.0003
     - 0.68, 0.88, 54.9
     - 0
   * - ff_rc_high
     - 0.543
     - 0.951
     - 0.202
     - 135.9
     - 22.6
     - 5.63
     - 0.017
     - 0.88, 0.94, 20.8
     - 0
   * - sf_cold
     - 0.559
     - 0.273
     - 0.578
     - 68.8
     - 19.1
     - 4.27
     - 0.00029
     - 0.89, 0.80, 41.9
     - 0
   * - fs_hot
     - 0.605
     - 0.941
     - 0.145
     - 142.6
     - 23.4
     - 5.73
     - 0.02
     - 0.68, 1.03, 29.9
     - 0

Every line of the headroom bench holds at every crossing (tail VSD at least 150 mV, pair margin
at least 50 mV, the DAC-side diode at least 50 nA, chopper overdrive at least 100 mV), and
input_noise stays under 6 uVrms. The tightest are the tail at ss_rc_low (262 mV), the pair at
fs_hot (145 mV) and the diode at sf_cold (68.8 nA). The oscillator stays linear, its dead time
stays under the 100 ns the quantizer study allows, and its f0 stays within the lock's range at
every crossing. The retimer's kit flops made no false or missed toggle at any crossing over the
bench's 24 clocks.

The first run of ``make crossings`` found two crossings that broke the design. At fs_hot the
pair left saturation by 81 mV, full scale grew to 41.7 mV and input_noise read 8.66 uVrms, and
at sf_cold the tail kept 103 mV and the DAC-side diode 39.5 nA. vcm came from a PMOS diode to
vss, which follows the PMOS threshold, while the sum nodes follow the NMOS. The series replica
of ``doc/headroom.rst`` mended both (``doc/failures.rst``).
