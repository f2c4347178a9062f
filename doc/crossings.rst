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
gm_stage and dac; noise; hold for phase_lock; oscillator for the pair) and writes every figure
to ``doc/crossings.csv``, which it generates. CI does not run it. The flop bench, the retimer's
shortest, costs about 10 CPU-minutes a corner and was not run at the crossings.

Results
-------

From ``make crossings`` on the schematic of every block except the oscillator pair, which is
extracted. input_noise comes from ``signoff sim crossings/crossings.toml noise --corner X`` on
the same circuits.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail VSD (V)
     - Pair margin (V)
     - DAC-side diode, data half at 20 mV (nA)
     - Full scale (mV)
     - input_noise (uVrms)
     - Droop (% of f0)
     - Oscillator: nonlinearity (%), f0/fs, dead time (ns)
   * - ss_cold_high
     - 0.553
     - 0.589
     - 87.6
     - 19.0
     - 4.26
     - 0.0003
     - 0.54, 0.83, 25.6
   * - ff_hot_low
     - 0.726
     - 0.072
     - 129.4
     - 23.5
     - 5.73
     - 0.023
     - 1.04, 1.00, 33.5
   * - ss_rc_low
     - 0.199
     - 0.592
     - 65.8
     - 19.7
     - 4.36
     - 0.0003
     - 0.69, 0.88, 54.9
   * - ff_rc_high
     - 1.081
     - 0.070
     - 143.7
     - 23.0
     - 5.67
     - 0.017
     - 0.88, 0.94, 20.8
   * - sf_cold
     - 0.103
     - 0.762
     - 39.5
     - 20.0
     - 4.37
     - 0.0003
     - 0.92, 0.80, 41.9
   * - fs_hot
     - 1.172
     - -0.081
     - 207.6
     - 41.7
     - 8.66
     - 0.020
     - 0.67, 1.03, 29.9

The oscillator stays linear, its dead time stays under the 100 ns the quantizer study allows,
and its f0 stays within the lock's range at every crossing. The pulse edge into the toggle flop
is at most 0.41 ns.

Two crossings break the design, and both stand in ``signoff/pending``:

* fs_hot: with fast PMOS and slow NMOS at 1.98 V and 70 C the pair leaves saturation by 81 mV,
  its gm falls, full scale grows to 41.7 mV and input_noise reads 8.66 uVrms against 6.
* sf_cold: with slow PMOS and fast NMOS at 1.62 V and 0 C the tail keeps 103 mV against its
  150 mV line, and the DAC-side sum-node diode carries 39.5 nA in the data half at 20 mV
  against 50 nA.

Neither is mended yet. Both come from the vcm replica and the mirror diodes tracking different
device types, so the likely fix is a replica whose density follows the pair's across the
skewed corners.
