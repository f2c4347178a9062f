Loop bench
==========

``benches/loop.sp`` runs the whole front end on transistors, as ``circuits/frontend.spice``
instantiates it, from a 10 us supply ramp with no operating point (``uic``). The supply feeds vdda
and vddd through 10 ohm each, ibias comes from a 500 nA source on the same supply, and the input is
a floating DC source {vin} behind 10 kohm a side. CLK (512 kHz) and CHOP (32 kHz, toggling on CLK
falling edges every 8 clocks) come straight from sources with 5 ns edges, and the retimer buffers
them. A capture flop loads DOUT, and kit inverters load the two toggles as the test-mode counter
will.

The phase lock pulls in from the ramp while the first clocks run. Clocks 0 to ``settle`` - 1
(136) settle, and the next 256 are counted. The slowest pull-in, at ss_cold, took 105 clocks on commit ac23221, 121 in CI on 4a0530d and 120 with trapezoidal integration on 926dfef. The deck writes the waveforms it needs, and
``loop_post.py`` reads them and prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - density
     - DOUT sampled at each CLK falling edge of the 256 counted clocks, averaged
   * - pulses_p, pulses_n
     - each oscillator's reset pulses in the counted window
   * - toggles_agree
     - 1 when every toggle edge lies within 5 ns before or 20 ns after one pulse of its own
       oscillator and every pulse has exactly one, over the counted window
   * - phase_locked
     - 1 when the mean phase at CLK rising stays within 0.04 cycle of its mean over the
       counted clocks, for the 8 clocks before them and through them
   * - c_mean, c_spread, c_before
     - that mean, and the largest distance from it during and before the count
   * - fp_khz, fn_khz
     - pulses over the counted time
   * - density_error
     - abs(density - (1 + vin/20 mV)/2), or 1 when the toggles disagree with the pulses, the
       mean phase has not settled, or the two oscillators' pulse counts differ by more than 2
   * - power_uw
     - mean supply current, ibias included, times vdd, over the counted clocks (printed by the
       deck itself)

A slipping loop reads close to 0.5 at every input, so a density check alone would pass at 0 mV.
A false toggle in a kit flop moves the loop by a whole oscillator cycle without any pulse, so the
bench trusts no count across one. Both are why the figure is voided rather than reported.

Simulation settings
-------------------

The deck runs with ``method=trap reltol=1e-4 chgtol=1e-16 bypass=1`` and KLU, a 20 ns step and a 100 ns
maximum step (gear until commit 1d06885, so the runs recorded below used gear). ``doc/simulation.rst`` gives the reason and the search that chose it.

Recorded runs of the locked loop
--------------------------------

These runs were made outside CI with ``signoff sim``, one thread each, on the extracted core. Their ripple and jitter
of c come from the earlier readout, which interpolated the phase in time between wraps and read
about three times the true ripple (Phase readout, below).

* ``signoff sim signoff/frontend.toml phaselock --corner tt`` with chgtol 1e-16 and the step at
  clock 64 (1793 CPU-seconds for 104 clocks): no toggle fault, vtune settled 13.2 mV lower after
  the 5 % current step with 10.0 % overshoot (the ``lock_stability`` line is 30 %), but the mean
  phase was still moving from 0.16 towards about 0.30 at clock 64, with a clock-to-clock ripple
  of about 0.04 from the loop's own dither, so ``lock_clocks`` read not locked. The bench now
  waits 128 clocks before the step.
* The same bench with the step at clock 128 (``signoff sim signoff/frontend.toml phaselock
  --corner tt``, its deck rerun by hand past the bench's 15-minute limit, 3096 CPU-seconds for 168
  clocks): ``lock_clocks`` = 56 (the row allows 128), ``overshoot_pct`` = 10.9 (30 allowed),
  settled c = 0.281, clock-to-clock ripple of c 0.046 peak to peak and 0.018 rms, vtune 0.849 V,
  and a 11.9 mV step of vtune. The lock point sits 0.06 below the planned 0.34, just under the
  lock study's band of 0.29 to 0.40, and the ripple is over the plan's 0.01 (the study puts most
  of it on the quantizer's own dither). Both are open.
* The same bench with chgtol 1e-15 (1638 CPU-seconds for 128 clocks) never settled: the
  detector and toggle flops missed pulses, and the mean phase wandered over the whole half
  cycle. Those figures are not used.
* No loop run with chgtol 1e-16 has finished: one at tt and 0 mV was stopped after 29
  CPU-minutes of its expected 130.

A loop run costs about 25 CPU-seconds a clock with the toggle-clean settings, so the bench's
320 clocks take about 130 CPU-minutes and a lock run about 45 to 70. CI gives each such run 15
minutes, so the loop and lock rows stand in ``signoff/pending`` until the runs are made
cheaper or are run outside CI.

Runs with device bypass
-----------------------

Run outside CI with ``bypass=1`` (``signoff sim signoff/frontend.toml loop --corner C --at
vin=V``, the bench's limit raised for the run), 64 settling and 256 counted clocks, the lock's
offset sink still at L=8:

.. list-table::
   :header-rows: 1

   * - Corner, input
     - Density (ideal)
     - Pulses and toggles P, N
     - Locked by the bench's check
     - c, spread
     - Power (uW)
   * - tt, +15 mV
     - 0.883 (0.875)
     - 256/256, 255/255
     - no: c was 0.105 off in clock 32, the lock settled near clock 40
     - 0.275, 0.036
     - 8.82
   * - tt, -10 mV
     - 0.270 (0.250)
     - 0.0195
     - 256/256, 257/257
     - 0.334, 0.027, 0.024
     - 8.82
   * - ff_hot, +10 mV
     - 0.738 (0.750)
     - 256/256, 256/256
     - no: the pull-in ended near clock 83, inside the counted window
     - 0.296, 0.156
     - 10.74

Both densities are within 0.013 of ideal, but the bench voids them (``density_error`` = 1)
because its lock check fails, so neither row is met. Once locked, c moves by at most 0.03 from
its mean over any 8 clocks. The pull-in is slew-limited by the pumps: the filter presets to
0.46 vdd, while the lock needs 0.38 vdd at ff_hot and 0.57 vdd at ss_cold.

The phaselock bench with the offset sink at L=11 (``signoff sim signoff/frontend.toml phaselock
-j 3``, step at clock 128) gave at tt lock_clocks = 60, c = 0.312, ripple 0.049 and jitter
0.019 rms, overshoot 9.0 %. At ff_hot the mean phase settled only near clock 105, too late for
32 clocks of hold before the step (lock_clocks reads 9999), and at ss_cold the oscillators
still ran slow at clock 128 (vtune 0.94 V and rising), so the post could not read the step.
The bench now steps at clock 160, so that it can read a lock_clocks up to 128.

A faster filter
---------------

The pull-in is slew-limited: the pumps move the filter by 2 I_cp / C1 a clock at most, and the
lock point spreads from 0.75 V (ff_hot) to 0.94 V (ss_cold) while the supply ramp presets the
filter to a share of vdd. So C1 was cut from 24 pF and R raised to hold the damping. Each cut
was run through ``signoff sim`` at the three corners, one thread a run, with a configuration
outside the project that includes ``signoff/frontend.toml`` and sets ``patience = 10`` so that
the bench's limit does not end the run. Steps come at clock 160.

.. list-table:: Phaselock bench, extracted core
   :header-rows: 1

   * - Filter, offset sink
     - Corner
     - lock_clocks
     - overshoot_pct
     - c, ripple, jitter rms
     - vtune (V), step (mV)
   * - 11 pF, 1.5 Mohm, L=11, 40 clocks after the step
     - tt
     - 33
     - 22.7
     - 0.309, 0.046, 0.018
     - 0.849, -11.5
   * -
     - ss_cold
     - 75
     - 18.7
     - 0.287, 0.044, 0.017
     - 0.937, -9.8
   * -
     - ff_hot
     - 46
     - 33.1
     - 0.347, 0.046, 0.019
     - 0.751, -14.0
   * - 16 pF, 1.5 Mohm, L=11, 48 clocks after
     - tt
     - 34
     - 14.5
     - 0.311, 0.048, 0.019
     - 0.849, -11.5
   * -
     - ss_cold
     - 105
     - 18.2
     - 0.285, 0.042, 0.016
     - 0.936, -9.5
   * -
     - ff_hot
     - 67
     - 24.0
     - 0.339, 0.049, 0.020
     - 0.751, -14.1
   * - 16 pF, 1.5 Mohm, L=14, 48 clocks after
     - tt
     - 36
     - 18.4
     - 0.331, 0.045, 0.017
     - 0.849, -11.0
   * -
     - ss_cold
     - 105
     - 15.7
     - 0.298, 0.042, 0.016
     - 0.937, -9.6
   * -
     - ff_hot
     - 62
     - 10.9
     - 0.373, 0.046, 0.017
     - 0.751, -16.0

Each run took 44 to 46 CPU-minutes for 200 to 208 clocks with the machine full, and the tt run
with L=14 took 52 minutes of wall time beside eight other runs, so the bench's limit is 100
minutes. With 11 pF the
zero sits only 2.7 times under the crossover, and at ff_hot vtune undershot its new level by a
third of the step. The 40 clocks after the step were also too few there, since vtune was still
recovering at the end and the settled value read low. The circuit now has 16 pF, R = 1.5 Mohm
and the offset sink at L=14, which puts c between 0.298 and 0.373, inside the lock study's 0.29
to 0.40, where L=11 left ss_cold at 0.285. All these runs used the circuits of commit ac23221,
apart from the phase_lock variant named in each row, so they predate the vcm replica and the
oscillator's larger fire inverter; CI's phaselock runs give the figures of
the present circuit.
The clock-to-clock ripple of c stays at 0.04 to 0.05 and its jitter near 0.017 rms in every
variant, so the filter does not set them. They are about three times the ripple that the lock
study's event model gives for its planned filter (0.010 to 0.018), which is not explained yet.

Loop runs with the 16 pF filter
-------------------------------

The loop bench with 128 settling clocks was run outside CI on the circuits of commit ac23221
(``signoff sim`` with the records configuration, one thread a run, seven runs beside CI on
8 cores, 75 to 90 CPU-minutes each).

.. list-table::
   :header-rows: 1

   * - Corner, input
     - Density (ideal)
     - density_error
     - Pulses, toggles P and N
     - c, spread, before
     - Power (uW)
   * - tt, 0 mV
     - 0.512 (0.500)
     - 0.0117
     - 256/256, 256/256
     - 0.332, 0.026, 0.021
     - 8.83
   * - tt, +10 mV
     - 0.734 (0.750)
     - 0.0156
     - 256/256, 256/256
     - 0.334, 0.026, 0.025
     - 8.82
   * - ss_cold, +10 mV
     - 0.773 (0.750)
     - 0.0234
     - 256/256, 256/256
     - 0.296, 0.024, 0.018
     - 7.85
   * - ss_cold, -10 mV
     - 0.223 (0.250)
     - void
     - 256/257, 256/256
     - 0.295, 0.026, 0.041
     - 7.84
   * - ff_hot, +10 mV
     - 0.738 (0.750)
     - 0.0117
     - 256/256, 257/257
     - 0.375, 0.023, 0.020
     - 10.72
   * - ff_hot, -10 mV
     - 0.262 (0.250)
     - 0.0117
     - 256/256, 256/256
     - 0.375, 0.022, 0.021
     - 10.72

Every valid figure is within 0.024 of ideal, and power is 8.83 uW at tt and 0 mV against 12.
The ss_cold run at -10 mV is void for two reasons. Its mean phase was still 0.041 cycle off
eight clocks before the count, just over the 0.04 line, because the pull-in at ss_cold ends
near clock 105 and leaves little margin in 128 settling clocks. And the post script counted 257
toggle edges of P against 256 pulses: P pulsed 4 ns after the counted window closed, and its
toggle edge fell inside the 20 ns that the toggle window is shifted by. That is a fault of the
post script, not of the flop (every pulse had exactly one toggle edge 0.4 ns after it). Both
stand in ``signoff/pending``. tt at +-15 mV was not run with this filter.

CI's phaselock runs on commit 4a0530d, which adds the vcm replica and the larger fire inverter
to these circuits, gave lock_clocks 36, 121 and 63 and overshoot 16.6, 14.0 and 9.5 % at tt,
ss_cold and ff_hot, with c = 0.333, 0.292 and 0.375. The pull-in at ss_cold is now 16 clocks
slower than on ac23221, so 128 settling clocks with 8 of hold no longer cover it, and the
ss_cold loop runs need a longer settle or a faster pull-in before they can count.


Phase readout
-------------

The loop and lock posts read each oscillator's phase at CLK rising from its timing node
(``outp``, ``outn``) and its wraps (the pulse's mid-supply rising crossings), as the event model
(``model/phaselock.py``) defines it. On the ramp the phase is d_k + q (1 - d_k). Here q is the
node's fall from its reset level as a share of that cycle's whole fall to the trip level, and
d_k is the cycle's dead window, from the wrap to the ramp's start. Inside the dead window the
phase is the time since the wrap. We place the ramp's start where the line through the ramp's
crossings 1 % and 2 % of the swing below the reset level meets that level, so a rounded corner
or a kick at the reset switch's turn-off does not move it. Both d_k and the time in the dead
window are taken over the clock period, as the model takes them. With the RZ DAC a single cycle
is up to about 10 % longer or shorter than the clock, and timing the dead window against the
cycle's own period read c up to 0.002 off the model's trace.

The earlier posts interpolated the phase in time between wraps. That misreads it once the RZ
DAC bends the ramp in the data half (review finding 26), and it ignores the dead window
(finding 36). ``tests/test_waves.py`` builds both timing nodes from the event model's own ramps
with a 50 ns dead time at g = 0.25 and 0.46. The readout gives the model's c within 0.001 on
every clock, including the 10 to 20 % of clocks that find N in its dead window. The time
interpolation is 0.03 to 0.06 off the same trace, peak to peak.

Both readouts were run on one lock run at tt on the circuits of commit 8c7a0a3 (``signoff sim
signoff/frontend.toml phaselock --corner tt``, one thread, 2487 CPU-seconds beside six other
simulations on 8 cores). The old one is ``benches/phaselock_post.py`` of that commit, and the
new one that of commit c36ed60, which changes no circuit, both run on the same waveform
(``SIGNOFF_DIR=<run folder> python benches/phaselock_post.py``). Ripple is peak to peak and
jitter rms over the 32 clocks before the step.

.. list-table::
   :header-rows: 1

   * - Readout
     - lock_clocks
     - c
     - Ripple
     - Jitter
   * - Time between wraps (old)
     - 36
     - 0.333
     - 0.045
     - 0.018
   * - Timing node (new)
     - 20
     - 0.338
     - 0.014
     - 0.0039

The new ripple lies inside the event model's 0.010 to 0.015 for the built filter, so the 0.04
to 0.05 reported above was the readout and not the lock. The jitter, 0.0039 rms, is still
above the 0.002 line. The dead window was
29.35 to 29.38 ns on every one of the 64 cycles read (32 of each oscillator), 0.0150 of a clock
(0.0140 to 0.0162 of each cycle's own period, mean 0.0151). N was in its dead window at CLK
rising on 2 of those 32 clocks. Timing the dead window against each cycle's own period gives
the same c and ripple to 0.0002.

The reset at a wrap
~~~~~~~~~~~~~~~~~~~

The comparator's reset switch closes as resetb falls, one inverter before the pulse that marks
the wrap, so each timing node turns back up a fraction of a nanosecond before its wrap. A CLK
rising edge that lands in that sliver found the node already on its way up and read the phase
as 0.86 to 0.89 where it is 1. This happened on single clocks of three of the full-length runs
below (clocks 129 and 252 at tt and 0 mV, clock 311 at +10 mV, each with P's wrap within
0.05 ns of CLK rising), moved c by 0.056 to 0.069 for that clock, and voided two of the runs
through the lock check. From commit 5422b7f the readout takes an instant between the node's
lowest point and the wrap as a whole cycle (``tests/test_waves.py``). The lock bench's three CI
waveforms of commit b9a229e read the same lock_clocks and c with either readout.

Full-length runs
----------------

These are the records that the loop rows stand on while CI cannot finish a loop run. Each is
the committed loop deck of commit eb1bb0b (136 settling and 256 counted clocks, trapezoidal
integration) with ``rusage all`` added after ``run``, through a scratch configuration that
includes ``signoff/frontend.toml`` and lifts the time limit, one thread a run, eight or nine
simulations at a time on the 8-core machine. The figures were read again from the same
waveforms with the readout of commit 5422b7f. Every run had its toggles agree with its pulses
and stayed locked through the 8 clocks before the count and the count itself.

The time is ngspice's "Total analysis time", which is elapsed time, not CPU time (a run of
95.5 s of analysis time took 47 s of user CPU on a core it shared with a busy loop). From the
processes' CPU time read with ``ps`` during the runs, the tt runs had about 0.75 of a core
(25.7 CPU-minutes at 34.5 minutes and 47 at 62) and the ss_cold runs about 0.98, so a tt run
cost about 57 CPU-minutes here, 8.6 CPU-seconds a clock over 399 clocks (the supply ramp included), at 1530 to 1540
accepted timepoints a clock.

.. list-table::
   :header-rows: 1

   * - Corner, vin
     - Density (ones of 256)
     - Error (max 0.04)
     - c
     - Power (uW)
     - Elapsed (min)
   * - tt, -15 mV
     - 0.1172 (30)
     - 0.0078
     - 0.333
     - 8.74
     - 79.0
   * - tt, -10 mV
     - 0.2695 (69)
     - 0.0195
     - 0.326
     - 8.75
     - 76.0
   * - tt, 0 mV
     - 0.4883 (125)
     - 0.0117
     - 0.329
     - 8.75
     - 75.5
   * - tt, +10 mV
     - 0.7305 (187)
     - 0.0195
     - 0.325
     - 8.75
     - 76.6
   * - tt, +15 mV
     - 0.8555 (219)
     - 0.0195
     - 0.324
     - 8.74
     - 75.1
   * - ss_cold, -10 mV
     - 0.2227 (57)
     - 0.0273
     - 0.295
     - 7.87
     - 57.9
   * - ss_cold, +10 mV
     - 0.7813 (200)
     - 0.0313
     - 0.295
     - 7.87
     - 56.6
   * - ff_hot, -10 mV
     - 0.2695 (69)
     - 0.0195
     - 0.383
     - 10.22
     - 60.5
   * - ff_hot, +10 mV
     - 0.7148 (183)
     - 0.0352
     - 0.380
     - 10.21
     - 61.7

So every one of the nine inputs that CI would run is met outside CI: ``loop_typical`` reads
0.0078, 0.0117 and 0.0195 at -15, 0 and +15 mV, ``loop_density`` 0.0195 to 0.0352 over the
corners (worst ff_hot at +10 mV), and ``power`` 8.75 uW at tt and 0 mV. The slope between
-10 and +10 mV is 0.92 times the ideal at tt, 1.12 at ss_cold and 0.89 at ff_hot, the spread
of gm/I_D over the corners. The ff_hot runs had about 0.9 of a core (55 CPU-minutes for the
+10 mV run from ``ps``).
Beyond full scale
-----------------

Two runs at tt and +-30 mV (1.5 times full scale, ``make loop-overload``, here through the same
scratch configuration as the runs above, commit eb1bb0b) show what the loop does when the input
exceeds what the DAC can balance. The slower oscillator falls behind and the phase difference
slips by whole cycles, so DOUT does not clip at 0 or 1 but folds back towards mid-scale (review
finding 9):

.. list-table::
   :header-rows: 1

   * - vin
     - Density over the 256 counted clocks
     - fP, fN (kHz)
     - Density in 32-clock blocks from clock 8
   * - -30 mV
     - 0.340
     - 436, 514
     - 0.28 0.66 0.31 0.41 0.44 0.28 0.44 0.22 0.28 0.31 0.41 0.34
   * - +30 mV
     - 0.652
     - 510, 432
     - 0.69 0.66 0.91 0.62 0.66 0.69 0.59 0.66 0.62 0.62 0.69 0.69

The toggles agreed with the pulses in both runs. The common-mode lock does not hold through the
slips (c wanders by 0.25), and the bench voids both figures, as it should. An input beyond full
scale can therefore read as an in-range one, and a user who must tell them apart needs to watch
for runs of slips (for example |fP - fN| from the two toggles) rather than for a saturated
density. The runs took 57 and 58 minutes of elapsed time.

Three more runs at ff_hot (-20, 0 and +20 mV, the same scratch configuration, commit eb1bb0b)
read 0.0625, 0.4922 and 0.9648, locked and toggle-clean. With the +-10 mV runs above, ff_hot's
transfer over -20 to +20 mV is 0.0625, 0.2695, 0.4922, 0.7148 and 0.9648 against the ideal 0,
0.25, 0.5, 0.75 and 1. A straight line through the five has a slope of 0.90 of the ideal, and the
points sit 0.012, -0.006, -0.009, -0.011 and +0.014 from it, so the transfer bows by up to about
three counts of 256 (review finding 40), within what one 256-clock window can resolve.
