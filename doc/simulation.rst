Simulation settings for the kit flops
=====================================

Every deck that simulates kit flops runs with

::

   .options method=gear reltol=1e-4 chgtol=1e-16 klu bypass=1

and a 100 ns maximum step. This page records why.

The fault
---------

The retimer's kit flops (sky130_fd_sc_hd) carry no junction or wiring capacitance in their
plain netlists, so their latch nodes hold a fraction of a femtocoulomb. When ngspice takes a
long step across a quiet stretch, the truncation-error check on charge does not see a latch
node jump, and a toggle flop can change state with its clock at 0 V. In the flop bench of an
earlier revision at ff_hot with gear, reltol 1e-4 and the default chgtol (1e-14), the toggle of
P changed state 25 ns before its own pulse at 28.19 us, in one 0.13 ns step after a 38 ns step,
with the oscillator's clock pin at 0 V. Each such flip moves the loop by a whole oscillator
cycle, so a loop figure taken across one is worthless. The loop bench therefore voids its
figure whenever a toggle edge has no pulse next to it (``loop_post.py``), and the flop bench
``benches/flops.sp`` counts such edges as ``toggle_faults`` at every corner.

The search
----------

The deck for the search was the flop bench of an earlier revision: bias, gm_stage, the
oscillator pair with nine 153 fF units, the retimer with its phase detector, vtune held by a
source, +5 mV in, the DAC held in its zero state, at ff_hot. A toggle fault is a toggle edge
more than 5 ns before or 20 ns after any pulse of its oscillator, or a pulse with other than one
toggle edge in that window. CPU is user time on one core of this machine with other runs beside
it, so it is good to about 20 %.

.. list-table::
   :header-rows: 1

   * - Options (all with gear and KLU)
     - Clocks
     - Pulses P, N
     - Toggle faults
     - CPU (s)
   * - reltol 1e-4
     - 150
     - 234, 228
     - 244
     - 793
   * - reltol 1e-4, kit flops extracted by Magic (C only)
     - 150
     - 234, 228
     - 126
     - 1056
   * - reltol 1e-4, 5 ns maximum step
     - 28
     - 43, 42
     - 29
     - 219
   * - reltol 3e-4, chgtol 1e-15
     - 28
     - 43, 42
     - 60
     - 185
   * - reltol 1e-4, chgtol 3e-15
     - 28
     - 43, 42
     - 5
     - 192
   * - reltol 1e-4, trtol 1
     - 28
     - 43, 42
     - 4
     - 354
   * - reltol 1e-4, chgtol 1e-15
     - 28
     - 43, 42
     - 0
     - 354
   * - reltol 1e-4, chgtol 1e-16
     - 28
     - 43, 42
     - 0
     - 517
   * - reltol 1e-4, chgtol 1e-16, trtol 1
     - 28
     - 43, 42
     - 0
     - 841

The charge tolerance is what matters. A shorter maximum step alone, and extraction of the kit
flops alone, both left faults. chgtol 1e-15 was the cheapest setting with none in that sample.

The current circuits
--------------------

Once the oscillators ran at fs with their new comparator, and the retimer carried the phase
detectors, chgtol 1e-15 was no longer enough: the flop bench (150 clocks) gave 5 toggle faults at
tt and 2 at ss_cold, and did not finish at ff_hot within 30 minutes (``signoff sim
signoff/frontend.toml flops``). These faults are missed toggles: a full 12 ns pulse left the
toggle flop unchanged after a 1.6 ns step across the pulse's rising edge. The same deck was run
for 60 clocks at tt:

.. list-table::
   :header-rows: 1

   * - Options (all with gear, reltol 1e-4 and KLU)
     - Pulses P, N
     - Toggle faults
     - CPU (s)
   * - chgtol 1e-15, kit flops extracted by Magic (C only)
     - 210, 208
     - 7
     - 1064
   * - chgtol 1e-16
     - 210, 208
     - 0
     - 1474
   * - chgtol 1e-15, trtol 1
     - 210, 208
     - 0
     - 1592
   * - chgtol 1e-16, kit flops extracted by Magic (C only)
     - 210, 208
     - 0
     - 1605

So the decks run chgtol 1e-16, without trtol. That costs about 25 CPU-seconds a clock with the
whole retimer running (the CPU above is user time with five other runs on the machine), so a
loop run of 64 settling and 256 counted clocks needs about 130 CPU-minutes, and a lock run
about 45. The project's own row ``toggle_faults`` holds the flop bench (24 clocks, the current
circuits) to zero at every corner in each sign-off run, and each loop run checks its own
counted window, so a setting that is not clean enough shows up as a failure, not as a wrong
density.

With chgtol 1e-16 the flop bench over 24 clocks gave no toggle fault at tt (19 and 19 pulses),
ss_cold (9 and 8) and ff_hot (38 and 37), in 963 CPU-seconds for the three corners (``signoff
sim signoff/frontend.toml flops -j 3``, its post script rerun on the same waveforms after a
keyword fix). The ss_cold sample is thin, because vtune is held at 0.48 vdd there and the
oscillators run near 0.4 fs.

Where the time goes
-------------------

A 16-clock cut of the loop deck at tt (supply ramp, the extracted core, vin = 0) was run with
``rusage all`` on one thread. It took 32,865 accepted and 14,412 rejected timepoints in
289 s, 71 % of it loading the device matrix (3407 equations). Grouping the timepoints by the
nearest edge, one locked clock costs about 2300 points: 410 at CLK rising, 320 at CLK falling
and about 690 at each oscillator pulse. The median step is 5 ps. The same cut of the flop bench
with the retimer removed (pulses into 3 fF) took 7651 points and 16.5 s, against 19,221 points
and 122 s with it, so the kit flops set both the number of steps and most of the load time.

.. list-table:: 16-clock loop cut at tt, one thread, machine shared with other runs
   :header-rows: 1

   * - Options (gear, chgtol 1e-16, KLU unless named)
     - Accepted, rejected points
     - Analysis time (s)
   * - reltol 1e-4 (the earlier setting)
     - 32,865, 14,412
     - 289
   * - reltol 1e-4, Sparse 1.3 instead of KLU
     - 32,857, 14,412
     - 362
   * - reltol 1e-4, trapezoidal
     - 22,659, 9824
     - 195 (not checked for toggle faults, not used)
   * - reltol 1e-4, bypass=1
     - 32,937, 14,396
     - 167
   * - reltol 2e-4, bypass=1
     - 25,828, 11,352
     - 174 (heavier load on the machine)
   * - reltol 1e-4, bypass=1, cshunt 1e-15 (flop bench cut)
     - 38,453, 16,911
     - 201, against 122 without cshunt
   * - chgtol 1e-14 (toggle faults, not usable)
     - 8233, 3480
     - 96

Device bypass skips the evaluation of a device whose terminal voltages moved by less than the
Newton tolerance. It leaves the timestep control alone (the same number of timepoints) and
cuts the load time by half. It was checked on the flop bench over 60 clocks at every corner
(``signoff sim signoff/frontend.toml flops -j 3`` with the bench lengthened to 60 clocks):
tt 58 and 56 pulses, ss_cold 28 and 26, ff_hot 109 and 107, no toggle fault at any corner. Two
whole loop runs with it (tt at +15 mV and ff_hot at +10 mV, 320 clocks each) had every toggle
match its pulse (256 and 255, 256 and 256) in about 55 CPU-minutes each, against about 130
before. So every deck with kit flops now runs ``bypass=1``. reltol 2e-4 saves another fifth of
the points but was not checked for toggle faults, and is not used.

The plan's aim of 10 CPU-minutes a loop run is far off. A run is now 384 clocks at 10 to 14
CPU-seconds a clock (the higher figure on a full machine), and nine of them with the three lock
runs need about 850 CPU-minutes, which 8 cores cannot finish within CI's budget beside the other
benches.

Looser tolerances on the flop bench
-----------------------------------

The flop bench (24 clocks) was run at ff_hot, where false toggles showed first, with looser
settings in a scratch copy of the deck (``signoff sim ... flops --corner ff_hot``, on a machine
shared with six other runs, so the times are rough). The period is oscillator P's over its last
pulses.

.. list-table:: Flop bench at ff_hot, gear, chgtol 1e-16, KLU, bypass
   :header-rows: 1

   * - reltol, trtol
     - Timepoints written
     - Time (s)
     - Toggle faults
     - Period of P (ns)
   * - 1e-4, 7 (the benches' setting)
     - 63,716
     - 342
     - 0
     - 990.5
   * - 3e-4, 7
     - 43,401
     - 387 (heavier load)
     - 0
     - 985.6
   * - 1e-3, 1
     - 60,165
     - 435 (heavier load)
     - 0
     - 998 to 1004
   * - 1e-3, 7
     - 22,010
     - 111
     - 10
     - 977 to 983

reltol 1e-3 is five times cheaper but flips the toggle flops ten times in 24 clocks.
trtol = 1 removes the flips at about the cost of the present setting and moves the period by
1 %, and reltol 3e-4 saves a third of the points but moves the period by 0.5 %. None of them
halves the cost of a loop run, so the benches stay at reltol 1e-4.
