Simulation settings for the kit flops
=====================================

Every deck that simulates kit flops runs with

::

   .options method=trap reltol=1e-4 chgtol=1e-16 klu bypass=1

and a 100 ns maximum step. This page records why. The sections up to the last one were run
with gear integration, which the decks used until the last section's change to trapezoidal.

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

Trapezoidal integration and fewer events
----------------------------------------

Every deck with kit flops (``benches/loop.sp``, ``benches/flops.sp``, ``benches/phaselock.sp``)
now runs

::

   .options method=trap reltol=1e-4 chgtol=1e-16 klu bypass=1
   .tran 20n {tend} 0 100n uic

and the loop bench settles 72 clocks before its 256 counted clocks. The runs below were made on
the circuits of commit 8c7a0a3 (the retimer and oscillator are unchanged since), one thread
each, with other simulations on the machine, through a scratch configuration that includes
``signoff/frontend.toml`` and adds copies of the loop deck with other options and ``rusage all``
after ``run``. CPU here is ngspice's own "Total analysis time". That is elapsed time, not CPU
time (``doc/loop.rst``, Full-length runs), so these figures equal the CPU only while the
machine had free cores, as it had with two other runs beside each.

Reference and candidates
~~~~~~~~~~~~~~~~~~~~~~~~

The reference is the loop deck with gear, reltol 1e-5 and a 2 ns maximum step, at ff_hot and
+10 mV, with 80 settling clocks (ff_hot locks at clock 63) and 256 counted
(``signoff sim build/speed/speed.toml loopref --corner ff_hot --at vin=0.01``, the scratch
configuration being ``build/speed/speed.toml``). Each candidate is the same deck
with its own options, and must read the reference's density within one count of 256.

.. list-table:: ff_hot, +10 mV, 80 settling and 256 counted clocks, chgtol 1e-16, KLU, bypass
   :header-rows: 1

   * - Setting
     - Density (ones of 256)
     - c
     - Power (uW)
     - Toggles agree, locked
     - CPU (s)
     - Accepted, rejected points
   * - gear, reltol 1e-5, 2 ns cap (reference)
     - 0.7344 (188)
     - 0.385
     - 10.23
     - 1, 0 (c 0.129 off in the 8 clocks before the count)
     - 9432 (elapsed)
     - 1,952,160, 581,857
   * - trap, reltol 1e-4, 100 ns cap (the benches now)
     - 0.7148 (183)
     - 0.373
     - 10.21
     - 1, 1
     - 2650
     - 517,113, 223,009
   * - gear, reltol 1e-4, 100 ns cap (the earlier setting)
     - stopped before the end
     -
     -
     -
     -
     -

The reference needs about two and a half CPU-hours. Its first two runs, the earlier setting's
run and the ff_hot run of the whole-loop table below were stopped before they finished, with the
work tree that had started them. The third run of the reference finished on the same decks and
circuits (9432 s elapsed on a full machine, 2 h 37 min of CPU from ``ps``). Its waveform was
read with the loop post script of commit 5422b7f: 188 ones of 256, toggles agreeing with the
pulses, and c within 0.036 of its mean through the count, but 0.129 off in the 8 clocks before
it, because ff_hot had not quite settled by clock 72 with the finer step. Trap reads 183, five
counts lower, so trap fails the one-count test at this point, and its ff_hot +10 mV figure
(error 0.035) is pessimistic against the reference (0.016). The benches still run trap in this
revision, because the change back needs a like-for-like reference first: the reference's count
started before its lock had settled, so a reference with the loop bench's present 136-clock
settle, and then each candidate held to it, are the next runs. Until then the open item
``solver_reference`` holds this. On the shorter cut
of finding 39 (80 settling and 128 counted clocks, ff_hot, +10 mV) gear with a 2 ns cap read 92
ones of 128, trap 91 and gear with the 100 ns cap 94, so trap stood one count of 128 from the
finer run and the earlier setting two. If the reference puts trap more than one count of 256
away, the setting must change again. The next candidates in cost are trap with a 10 ns cap
(10 % more CPU on the cut) and gear at reltol 2e-4 (about 0.8 of gear's CPU, clean on the flop
bench).

Probing the step, the 16-clock cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cut is the loop deck with 8 settling and 8 counted clocks at tt and 0 mV (supply ramp, 16.5
clocks, no lock yet), as in the profile above, run one at a time with ``signoff sim
build/speed/speed.toml CUT --corner tt --at vin=0``. Each timepoint after the first two clocks is
given to the last edge (CLK rising, CLK falling, a pulse of P or N) less than 100 ns before it,
or else to the quiet part of the clock. Each row changes one thing against the first.

.. list-table:: 16-clock loop cut at tt, 0 mV, chgtol 1e-16, KLU, bypass, every run with its toggles agreeing
   :header-rows: 1

   * - Change
     - Accepted, rejected points
     - CPU (s), of it loading (s)
     - Points a clock: CLK rising, CLK falling, P, N, quiet
   * - gear, reltol 1e-4, 100 ns cap, the retimer and bench as they were
     - 36,226, 15,641
     - 174 (110)
     - 2183: 381, 375, 626, 542, 260
   * - capture flop of the bench replaced by an inverter on DOUT
     - 35,497, 15,379
     - 172 (110)
     - 2142: 371, 334, 628, 558, 252
   * - RZ-enable flop clocked by CLK directly, no delay (timing not met, cost bound only)
     - 33,453, 14,275
     - 156 (99)
     - 2017: 289, 288, 624, 560, 256
   * - the four clkbuf_1 replaced by one clkdlybuf4s50_1
     - 35,816, 15,489
     - 181 (115)
     - 2153: 389, 333, 629, 545, 258
   * - itl4 = 30
     - 36,226, 15,641
     - 188 (120)
     - the same points as the first row
   * - trap
     - 25,115, 10,768
     - 132 (86)
     - 1507: 273, 223, 413, 429, 170
   * - trap, 10 ns cap
     - 27,989, 10,463
     - 145 (93)
     - 1631: 276, 227, 423, 416, 288
   * - trap, 2 ns cap
     - 43,272, 9810
     - 205 (134)
     - 2268: 300, 267, 434, 370, 898
   * - trap and the inverter for the capture flop (the benches now)
     - 24,237, 10,354
     - 141 (90)
     - 1493: 258, 214, 440, 415, 166

The machine was shared, so CPU moves by about 8 % from run to run (itl4 = 30 gave exactly the
same timepoints in 8 % more time). Loading the matrix, most of it the kit flops, is about two
thirds of the time in every row. The rejected points come from the truncation-error check, not
from Newton failures, since a larger iteration limit changed nothing.

Trapezoidal integration is the one large saving: 0.70 of the points and 0.76 of the CPU. A
shorter step cap costs it again, 10 % at 10 ns and 55 % at 2 ns, nearly all in the quiet part of
each clock. In the 2 ns run the two oscillators stayed in step through the whole cut (DOUT low
throughout), after the same first three pulses as every other row, so the loop's start from the
symmetric ramp is delicate at 0 mV, and the cut runs are compared by their cost alone.

The retimer switches little that it does not need. The RZ-enable delay of four clkbuf_1 costs
about 90 points at each CLK edge, because the buffers and the enable flop's clock switch in a
burst of their own after the other flops. Taking it out saves 8 % of the points but breaks the
enable's timing (finding 22 of doc/design_review.rst). One delay cell (clkdlybuf4s50_1, 0.43 ns
in the tt Liberty against about 0.24 ns for the chain) saved the falling-edge half only, 1 % in
all, because its slow inner stages took as many points at the rising edge, so the chain stays.
The chop path (buf_1 and two buf_2) switches every eighth clock, and every other cell carries
the function. The bench's capture flop had its clock on the 5 ns CLK source and nothing reads its
output, so an inverter on DOUT now stands for its D pin, which saves 2 % of the points.

About 250 points follow each pulse's rising edge within a nanosecond and about 230 come with its
fall 29 ns later. The toggle flop, the detector's flops and the oscillator's own pulse stage
switch together there, and the oscillator cell was not tried on a scratch copy.

Flop bench at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~

The flop bench now runs 60 clocks at every corner with the new setting. It was run on commit
1d06885 with ``signoff sim build/speed/speed.toml flops --corner tt,ss_cold,ff_hot -j 1`` (the
scratch configuration only adds patience, and the bench is the committed one), one corner after
the other. Time is wall time on one core beside two other runs.

.. list-table:: Flop bench, 60 clocks, trap, reltol 1e-4, chgtol 1e-16, KLU, bypass
   :header-rows: 1

   * - Corner
     - Pulses P, N
     - Toggle faults
     - Timepoints written
     - Time (s)
   * - tt
     - 58, 56
     - 0
     - 86,218
     - 404
   * - ss_cold
     - 28, 26
     - 0
     - 60,237
     - 297
   * - ff_hot
     - 107, 105
     - 0
     - 122,158
     - 649

The bench's ``minutes`` stays at 45, four times the longest corner here.

Whole loop runs
~~~~~~~~~~~~~~~

Both runs use the committed loop deck of commit 1d06885 with ``rusage all`` added after
``run``, through the scratch configuration (``signoff sim build/speed/speed.toml loopnew --corner
tt --at vin=0``), on one thread beside two other runs. Points a clock count the accepted
timepoints after the first two clocks. CPU a clock divides the whole run, supply ramp included,
by 334.5 clocks.

.. list-table:: Whole loop runs, 72 settling and 256 counted clocks, trap
   :header-rows: 1

   * - Corner, input
     - Density (ones of 256)
     - c
     - Power (uW)
     - Toggles agree, locked
     - CPU (s)
     - CPU a clock (s)
     - Points a clock: all, CLK rising, CLK falling, P, N, quiet
   * - tt, 0 mV
     - 0.4883 (125)
     - 0.325
     - 8.75
     - 1, 1
     - 2817
     - 8.4
     - 1566: 304, 265, 444, 386, 167
   * - ff_hot, +10 mV
     - stopped before the end
     -
     -
     -
     -
     -
     -

The tt run had 513,805 accepted and 218,927 rejected timepoints, 64 % of its time loading the
matrix. Against the gear runs of 128 or 160 settling clocks (about 2300 points and 11 CPU-seconds
a clock), a clock costs 0.68 of the points and 0.76 of the CPU, and the run is 334 clocks
instead of 384 or more.

The budget of 30 CPU-minutes a loop run (5.4 CPU-seconds a clock) is not reached. The best
figure is 47 CPU-minutes at tt, 8.4 CPU-seconds a clock. What was tried: trapezoidal
integration (the one large saving), a larger Newton iteration limit (no change), shorter step
caps (dearer), cutting the RZ-enable delay (8 % if removed outright, which breaks its timing, and
1 % with one delay cell) and the bench's capture flop (2 %). The rest of each clock is the kit
flops' own switching at chgtol 1e-16, around each pulse and each CLK edge, which the design
needs.

Cost of each bench at each corner
---------------------------------

Recorded on commit eb1bb0b, outside CI, with the committed decks plus ``rusage all`` after
``run`` (a scratch configuration that includes ``signoff/frontend.toml``), one thread a run and
eight or nine simulations at a time on the 8-core machine. ngspice's "Total analysis time" is
elapsed time (``doc/loop.rst``, Full-length runs), so the CPU below is each process's CPU time
read with ``ps`` near its end, and a clock counts the supply ramp too.

.. list-table::
   :header-rows: 1

   * - Bench (clocks)
     - Corner
     - Elapsed (min)
     - CPU (min)
     - CPU a clock (s)
     - Accepted points a clock
   * - loop (136 + 256)
     - tt, five inputs
     - 75 to 79
     - about 57
     - about 8.6
     - 1526 to 1541
   * - loop
     - ss_cold, two inputs
     - 57 to 58
     - about 57
     - about 8.6
     - 1521 to 1523
   * - loop
     - ff_hot, two inputs
     - 60.5 to 61.7
     - about 55
     - about 8.3
     - 1476 to 1485
   * - phaselock (208)
     - tt
     - 44.6
     - about 34
     - about 9.5
     - 1567
   * - phaselock
     - ss_cold
     - 44.9
     - about 34
     - about 9.3
     - 1501
   * - phaselock
     - ff_hot
     - 44.9
     - about 34
     - about 9.4
     - 1499
   * - model (block runs, then 2^17 model clocks)
     - tt, ss_cold, ff_hot
     - 4.2, 3.6, 4.5
     - (not read)
     - 
     - 

The flop bench's times are in the table of 60 clocks above. Against the budget of 30
CPU-minutes a loop run and 20 a lock run, a loop run costs about 57 and a lock run about 34.
The loop's cost a clock is nearly the same at every corner, since the lock holds both
oscillators at fs.
