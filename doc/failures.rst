Design failures
===============

Each failure met while the first transistor loop was brought up, with its
cause and its fix. Figures name the run that showed them.

Comparator current sized against the wrong bias diode
-----------------------------------------------------

The oscillator was first simulated on its own bench with a vbn diode of its
own (nfet_01v8, W=5, L=4 at 500 nA), and its starving sink was 1/5 of that
diode. The bias block's vbn diode is W=0.55, L=16, so in the loop the same
sink drew several microamps instead of 100 nA and the trip depth moved.
Fix: the sink is five of the bias block's unit devices in series, and the
oscillator bench now takes vbn from the bias block itself.

Full scale shrank to 16 mV
--------------------------

The pair came out at gm = 5.05 uS (a DC sweep of bias and gm_stage at tt,
101.6 nA of differential output current at 20 mV) against the plan's 4 uS,
because noise at ff_hot needed a wider pair. With 80 nA DAC units full scale
was gm/I_D = 16 mV, and the loop slipped at +15 mV. Fix: 100 nA units
(I_D = 200 nA), so gm times 20 mV equals I_D/2 again. The loop bench then read
a gain about 6 % high at tt, from the charge that the sum-node pole and the
reset take from each RZ pulse, so the units were trimmed to 106 nA.

DAC phase step too large for the XOR quantizer
----------------------------------------------

With C_T = 1.22 pF the DAC moved the phase difference by about 0.18 of a
cycle in one data half (200 nA for 977 ns against C_T times the 0.87 V trip
depth). The sampled XOR is a triangle in the phase difference with its peak at
one cycle, and the loop is only attracted back while the phase difference stays
below 2 - d for a density d. At +15 mV (d = 0.875) a single zero adds
1.75 times the step, which reaches past the peak, so the loop slipped and the
density fell to about 0.5 (``signoff sim signoff/frontend.toml loop --corner tt
--at vin=0.015``). The quantizer study shows the same slip in the ideal loop at
f0/fs = 0.40 and g = 0.73. Fix: C_T = 3.06 pF, which holds the step to about
0.07 of a cycle and puts f0 near 0.15 fs.

Incomplete reset with the larger capacitor
------------------------------------------

After C_T grew to 3.06 pF the 3 um reset switch brought the timing node back
only to about 1.75 V within the 12 ns reset pulse, so the start of each ramp
depended on the reset. Fix: an 8 um switch and a gate driver four times
minimum.

Toggle flops toggled twice or not at all in simulation
------------------------------------------------------

In the loop bench the toggle flops (sky130_fd_sc_hd__dfxbp_1 with D tied to
Q_N) toggled twice on some pulses, not at all on others, and sometimes between
pulses. An oscillator with one toggle flop and a constant control current
showed the same on its own: 14 pulses and 26 toggle edges in 200 us. The kit's
cell netlists carry no junction capacitance, the pulse edge is made inside the
circuit (so it is no breakpoint), and at ngspice's default tolerances the
solver stepped over the edge and left the flop's latches ringing under the
trapezoidal rule. Gear alone, a tighter charge tolerance alone, a shunt
capacitance on every node, voltage-based truncation and a second flop in the
feedback each left wrong toggles. Fix: the loop bench runs with
``method=gear reltol=1e-4 chgtol=1e-16``, which gave 14 pulses and 15 toggle
edges (one at power-up) on the same test and a correct count over the first
80 us of the loop. KLU keeps that run at about 12 minutes.

Loop misses at ff_hot (open)
----------------------------

At ff_hot the loop slips at -10 mV (P at 118 kHz against N at 130 kHz over the counted clocks), and
at +10 mV it locks but reads 0.687 instead of 0.75, a gain about 25 % low (``.ci/run``,
2026-12-21). Two known causes point the same way but do not explain all of it. The pair's gm/ID
falls from 10.4 to 8.8 while the DAC current stays fixed, which lowers the gain by about 15 %. The
trip depth (0.76 V) and the MIM corner also raise the DAC's phase step by about 30 %. The cause is
not found yet, and the row stays open.

Failures met while the phase lock was added
===========================================

Each note gives the cause and the fix, or says that the failure is still open. Figures name
the run that showed them.

Lock loop oscillated
--------------------

The first filter (40 nA pumps, 2 Mohm, 6.6 pF, 0.7 pF of MIM across) never locked at tt: vtune
swung 0.72 to 0.96 V and the oscillators 0.75 to 1.75 fs in a limit cycle (``phaselock`` at tt,
solver at the default charge tolerance). The crossover sat next to the pole that the lock
sinks' gate capacitance makes with R. A second cut (24 nA, 1 Mohm, 24 pF) still cycled with a
period of 14 clocks, because Kv measured in the loop was 4.5 MHz/V, twice the plan. The pumps
were cut to 12 nA. Open: with the cheaper solver settings the detector flops also missed
pulses, so the later runs that did not lock cannot tell a loop fault from a simulator fault. A
run with the toggle-clean settings is recorded in ``doc/loop.rst``.

Hold leakage at ff_hot
----------------------

In test mode the DN switches and the offset sink sat at VGS = 0 and leaked 2.5 pA from vtune at
ff_hot (``hold`` bench), a droop of 0.32 % of f0 over two windows against 0.1 %. L = 2 DN
switches alone gave 1.9 pA, because the off sinks under them leak as much. Fix: in hold, PMOS
pull-ups take the nodes under the DN and offset switches to vdda, so each switch sees -vtune of
gate drive, and the offset sink gets a switch of its own. The leakage is 0.37 pA at ff_hot.

Kit flops miss their clock at the cheaper solver settings
---------------------------------------------------------

With ``chgtol=1e-15`` the flop bench on the current circuits gave 5 toggle faults at tt and 2
at ss_cold, and timed out at ff_hot after 30 minutes. Unlike the false flips of the first cut,
these are missed toggles: a full 12 ns pulse from 0 to 1.8 V left the toggle flop unchanged,
after a 1.6 ns step across the pulse's rising edge. Extracting the kit flops (C only) with the
same settings left 7 faults in 60 clocks at tt. Fix: ``chgtol=1e-16`` in every deck with kit
flops, at about 1.5 times the CPU (``doc/simulation.rst``).

The oscillator bench started on an unsettled bias
-------------------------------------------------

With a supply ramp and ``uic`` the large vbn diode array charged from 500 nA for more than
8 us, with vcas at 0.12 V, so the comparators retriggered every 20 ns and the first figures came
from starved cascodes. Fix: the oscillator bench starts from the operating point with both
ramps set to the supply by ``.ic``; a plain operating point froze both comparators at their
balance point at ff_hot. A window timed past its end now fails the run.

Oscillators pulled each other through vbn
-----------------------------------------

The comparator sink's gate charge changes by about 25 fC as it leaves triode at each trip, and on
a bare vbn that kick moved the other oscillator: ten samples gave sigma = 0.26 % with the pair
pushed about 0.3 % apart, against 0.09 % with vbn ideally buffered (scratch decks at tt). Fix:
3.3 pF of NMOS gate on vbn in each oscillator. Ten samples of the oscillator bench then gave
sigma = 0.069 %.

Oscillator matching attempts
----------------------------

A larger trip device gains little, because its threshold mismatch also shifts its gate charge
over the ramp, and more gate leaves room for fewer MIM units: 128, 256 and 384 um^2 gave
0.104, 0.092 and 0.093 % sigma. A sink gated from vdda was worse (0.22 %), because its large
saturation voltage slows the trip node. The committed cut is the 256 um^2 device with the vbn
decoupling above.

Simulator mismatch floor
------------------------

At reltol 1e-4 with nominal devices, the two oscillators differed by up to 0.085 % in the first
cut of the oscillator bench, which would have hidden the row. With the settled start and the
interpolation at four levels the floor is about 0.02 % at reltol 1e-4 and chgtol 1e-16, so the
bench keeps those settings (``doc/oscillator.rst``).

Bias, Gm stage and DAC for the new operating point
--------------------------------------------------

* One W=0.55 L=16 lock sink reached only 0.60 uA at vtune = 1.0 V at ss_cold. Fix: three strings
  of two units per side.
* Two units in parallel per side put input_noise at 6.245 uVrms at ff_hot, because the kit models
  the sinks' thermal noise with a gamma near 2. Fix: the 1.5-unit sink over six units of area,
  5.679 uVrms.
* With a 40 nA vcas leg the lock sinks had 3 mV of margin at 0.8 uA. Fix: a 100 nA vcas leg.
* At ff_hot with -20 mV in and both DAC units on sump the pair had -6 mV of margin. Fix: the
  replica at half the pair's density and wider mirror devices, 70 mV.
* The DAC-side sum-node diode carried 5 nA at 20 mV at ss_cold with the 200 nA bleed. Fix: a
  140 nA bleed of unit devices, 65.7 nA.

All from the ``headroom`` and ``noise`` benches at the corners named.

Layout
------

* Magic's poly.4 (96 hits): the gate pad widened right at the diffusion edge. Fix: the gate keeps
  its width for 0.15 um past the diffusion.
* Latch-up distance over 15 um beside the W=16 trip fingers and the W=20 decoupling gate. Fix: a
  second tap above tall devices.
* The first extraction gave 8.5 fF from ctrlp to ctrln, because each bus ran 0.6 um from the
  other side's top plates. Fix: vdda metal-4 shields, 1.6 fF.
* met4.5b: a plate wider than 3 um needs 0.4 um to the shield. Fix: 0.4 um and a 2.7 um row gap.
* The pair bench's mirror delivered 0.98 uA for 1.10 uA in. Fix: a wide-swing mirror.

Tail and pair at the skewed crossings
-------------------------------------

``make crossings`` found two cases outside the locked corners. At fs_hot (fs, 1.98 V, 70 C) the
pair left saturation by 81 mV, its gm fell so that full scale grew to 41.7 mV, and input_noise
read 8.66 uVrms. At sf_cold (sf, 1.62 V, 0 C) the tail kept 103 mV against its 150 mV line,
its current fell to 0.90 uA, and the DAC-side sum-node diode carried 39.5 nA in the data half
at 20 mV. Cause: vcm came from a PMOS diode to vss, so the PMOS threshold entered vcm and the
pair's VSG with the same sign, while the sum node follows the NMOS. Fix: vcm from a series
replica of a tail unit, the pair's device at its density and an NMOS diode like the sum-node
diode (``doc/headroom.rst``). fs_hot now keeps 145 mV of pair margin and 5.73 uVrms, and
sf_cold 273 mV of tail and 68.8 nA in the diode.

Lock point low at tt
--------------------

With the offset sink at W=0.42, L=8 the locked phaselock run at tt settled at c = 0.281, under
the study's band of 0.29 to 0.40. At that width the sink carries 0.348 of the diode's current
in an operating-point check, not 0.32, and the run needed about 0.9 nA more net UP than the
sink alone explains. Fix: L=11, which gave c = 0.312 at tt, and later L=14 (below).

Slow pull-in at ss_cold and ff_hot
----------------------------------

The filter preset to 0.46 vdd on the supply ramp, but the lock needs about 0.38 vdd at ff_hot
and 0.58 vdd at ss_cold, and the pumps slewed C1 (24 pF) by about 1.5 to 2 mV a clock. ff_hot
settled near clock 105 and ss_cold had not locked by clock 128, so ``lock_startup`` missed at
ss_cold, and the loop bench's 64 settling clocks were too few at tt and ff_hot. Fix: C1 cut to
16 pF with R raised to 1.5 Mohm (ss_cold locked at clock 105 on ac23221 and 121 in CI on 4a0530d, ff_hot at 62 to 67), and the
loop bench settles 128 clocks. A preset that follows vbn would start closer, but vbn cannot
charge C1 quickly without a buffer of its own (``doc/loop.rst``).

Overshoot with an 11 pF filter
------------------------------

The first cut of the faster filter (11 pF, 1.5 Mohm) locked within 75 clocks at every corner
but overshot a 5 % current step by 33.1 % at ff_hot against the 30 % line, because its zero sat
only 2.7 times under the crossover. Fix: 16 pF, which gave 10.9 to 24.0 % (``doc/loop.rst``).

Lock point at the corners
-------------------------

With the offset sink at L=11 the lock point spread from c = 0.285 at ss_cold to 0.339 at
ff_hot, just under the lock study's lower line of 0.29 at ss_cold. Fix: L=14, 0.298 to 0.373.

Oscillator mismatch on the drawn core
-------------------------------------

On the extracted core the band of mean +- 3 sigma of ``oscillator_mismatch`` reached -52 and
+42 % at tt, against -0.210 to +0.203 % on the schematic. Three causes were found (relaxation
oscillator document, Matching, Drawn core):

* The testbench timed the ramp against a level fixed to ground. A reset of one oscillator dips
  the pair's vdda by about 1.4 mV through the 10 ohm feed, the other ramp follows, and near the
  level that dip read as an extra crossing (one sample at -50 %). Fix: the depth is taken from
  the pair's vdda, and a crossing counts only after a reset.
* The trip node of the drawn core carries about 35 fF of wiring, so it rises slowly, and the
  minimum fire inverter's threshold (Vt sigma about 55 mV for a W=0.42, L=0.15 nfet in the kit)
  set the period: its share of sigma was 0.092 % per oscillator, against 0.017 % on the schematic.
  Fix: the fire inverter at W=1, L=1, which gave a band of -0.360 to +0.255 %.
* Both ramps started at the supply, so the oscillators ran nearly in phase, where trips less than
  about 100 ns apart pull both periods by up to 0.07 %. Fix: N starts half a period ahead, as in
  the loop at zero input, which gave 3 sigma = 0.244 % about a mean of -0.047 %.

Open: the band still reaches -0.290 %, so the row stays in ``signoff/pending``. The trip device
is three quarters of the remaining variance.

Toggle window of the loop post script (mended, see below)
---------------------------------------------------------

The ss_cold loop run at -10 mV read 257 toggle edges of P against 256 pulses, although every
pulse had exactly one toggle edge 0.4 ns after it. P pulsed 4 ns after the counted window
closed, and ``loop_post.py`` counts toggle edges over the window shifted by 20 ns, so that
pulse's edge was counted without its pulse and the clean run was voided. ``unmatched_toggles``
in ``tools/waves.py`` filters its window the same way. Fix, not yet made: match each toggle edge
to its pulse over the whole record and count only the pairs whose pulse lies in the window.
The fix is described in the section of the same name further down.

Settling of the ss_cold loop runs (open)
----------------------------------------

The same run's mean phase was still 0.041 cycle off eight clocks before the count, and CI's
phaselock run on 4a0530d puts the ss_cold pull-in at 121 clocks, so the loop bench's 128
settling clocks do not cover ss_cold on the present circuits. Not mended: a longer settle costs
about 12 CPU-seconds a clock in every loop run, and a faster pull-in needs a smaller C1, which
the 11 pF trial showed costs overshoot.
The loop bench now settles 136 clocks, which covers the 120-clock pull-in that the phaselock bench
reads at ss_cold with trapezoidal integration (commit 926dfef) and the 8 clocks of the lock check.
The faster pull-in is still open (``pull_in_64`` in ``signoff/pending``).

Toggle window of the loop post script (fixed)
---------------------------------------------

Cause: see the open section above. A pulse 4 ns after the counted window took its toggle edge
into the toggle window, which was the counted window shifted by 20 ns, and ``unmatched_toggles``
let in the toggle edge of a pulse just before its start. Fix: ``tools/waves.py``
``toggle_window`` places the toggle window from the counted pulses themselves. It starts after
the toggle edge of the last pulse before the window and ends before the first pulse after it,
and it stretches over the toggle edge of the last pulse inside. ``loop_post.py`` and
``unmatched_toggles`` both use it. ``tests/test_loop_post.py`` and ``tests/test_flops_post.py``
place a pulse 4 ns after the window and one 1 ns before it.

Mean phase read from wrap times
-------------------------------

Cause: the loop and lock posts interpolated each oscillator's phase in time between its wraps.
The RZ DAC changes the ramp's slope in the data half, so that reading was 0.03 to 0.06 cycle off
peak to peak on the event model's own trace, and it ignored the dead window (findings 26 and 36
in doc/design_review.rst). The ripple of c reported in doc/loop.rst was mostly this error. Fix:
both posts read the phase from the timing nodes as the event model defines it (doc/loop.rst,
Phase readout), tested against the model's c in ``tests/test_waves.py``.

Loop run over its CPU budget (open)
-----------------------------------

A loop run of 72 settling and 256 counted clocks at tt took 47 CPU-minutes (8.4 CPU-seconds a
clock) with trapezoidal integration, against a budget of 30 (5.4 a clock). The kit flops still
need chgtol 1e-16, and their switching at each pulse and each CLK edge takes most of the 1566
timepoints a clock. Cutting the RZ-enable delay saves 8 % only by breaking its timing, and one
delay cell in place of the four buffers saved 1 %, because its slow stages take as many points.
Not mended: the remaining levers are in the oscillator cell's pulse stage or a cheaper flop model,
neither of which was tried.

Trapezoidal integration adopted before its reference run (open)
---------------------------------------------------------------

The reference loop run (gear, reltol 1e-5, 2 ns cap, ff_hot, +10 mV) needs about two and a half
CPU-hours and had not finished when the benches moved to trap, which read 0.7148 there. Fix,
not yet made: compare the two within one count of 256 once the reference is in, and move to the
next candidate (trap with a 10 ns cap) if trap misses.

Pump copies off their diode by drain voltage (steered-pump attempt, mended there)
---------------------------------------------------------------------------------

The first steered pumps copied one reference diode without cascodes. The diodes sat at their
own gate voltage while the DN sinks sat at vtune and the UP sources at vdda - vtune, and in
moderate inversion drain-induced barrier lowering moved the copies with that difference: the
pumps bench read UP 24.4 nA against DN 21.5 nA at ff_hot (static c = 0.373 against 0.338 at tt).
Fix: a cascode on every copy and a cascode diode over each reference diode, so each copy's drain
sits at its diode's. UP and DN then agreed within 0.1 % at tt and ff_hot (``doc/phase_lock.rst``).

Hold pull-ups leaking into the pumps (steered-pump attempt, mended there)
-------------------------------------------------------------------------

With the cascodes in, UP still read 9 % above DN at ff_hot (22.3 against 20.5 nA). The hold
pull-ups on the UP and DN nodes were pfet_01v8 0.42/0.15 at VGS = 0, which leak about 1 nA each at
ff_hot, into the UP node (adding to UP) and into the DN node (taking from DN). Fix: L = 2 for the
five pull-ups and the two reference pull-downs, which brought static c to 0.333 at ff_hot.

Kit's longest transistor bin (steered-pump attempt, mended there)
-----------------------------------------------------------------

The first pump units were nfet_01v8 W=0.7 L=50, which ngspice rejected with "could not find a
valid modelname": the continuous models that signoff loads stop at L = 20 um. Fix: each unit is
two W=0.84 L=20 devices in series, and the PMOS string is two W=3 L=20.

Replica diode too weak to preset C1 (steered-pump attempt, mended there)
------------------------------------------------------------------------

A replica of the lock sink fed from vbp and switched straight onto C1 left C1 at 0.848 V at
ff_hot, where the sink's own curve gives about 0.81 V at the replica's current. The supply ramp couples C1 up to 0.90 V through its vdda
half, and the diode's pull-down fades as it nears its own voltage (several microseconds of time
constant on 16 pF), so it had not arrived when the timer released it. Fix: a follower with about
1 uA of tail drives C1 from the replica, and both are cut after release.

Floating follower output leaking through the preset switch (steered-pump attempt, mended there)
-----------------------------------------------------------------------------------------------

After release the follower's tail was cut and its output floated up to vdda, so the preset PMOS
saw VGS = 0 and leaked into C1. The pumps bench read an offset of 5.42 nA against 7.15 nA at
ff_hot and static c = 0.373. Fix: an NMOS pulls the follower's output to vss after release, so
the switch is held off by vdda - vtune.

UP switch starving its source at ss_cold (steered-pump attempt, mended there)
-----------------------------------------------------------------------------

With 0.42/0.15 steering switches, ten mismatch samples of the pumps bench at ss_cold spread the
static c by sigma = 0.017 (0.286 to 0.336), against 0.0033 at tt. In two samples one UP current
read 11.6 and 13.9 nA against about 17.5 nA. The UP switch's source sits at vtune (0.94 V), so at
1.62 V and 0 C with body effect it has only about 0.68 V of gate drive and runs in weak
inversion, and a switch with a high threshold could not pass its source's current, whose cascode
then ran out of headroom. Fix: all sixteen steering switches at W = 1.26 (alike, so UP and DN
still match), which gave sigma = 0.0036 at ss_cold. The PMOS strings went from W = 3 to W = 6 at
the same time, which alone did not help. The locked runs on commit 6de5fca predate this fix.

Pull-in at ss_cold still slow with the replica preset and the boost (open)
--------------------------------------------------------------------------

The replica preset leaves C1 72 mV under the ss_cold lock and 65 mV over the ff_hot one, because
it follows the lock sink's threshold but not the oscillator's spread. At ss_cold on commit
373450c the detectors started at an arbitrary phase, the boosted pumps first drove vtune 60 mV
the wrong way while c slipped, and vtune then climbed about 1 mV a clock, so the lock bench saw
no lock by clock 120 (``doc/phase_lock.rst``). ff_hot locked in 51 clocks and tt in 75 on commit
6de5fca. Not mended: the preset needs a current that follows the oscillator's demand, and the
loop's last 30 clocks are its own integral settling (R C1 = 24 us).

Dump follower railed during the pull-in (open)
----------------------------------------------

The steered pumps without the preset and the boost did not lock at tt or ss_cold in 160 clocks,
although vtune reached its tt value. While the loop pulls in, both UP switches can stay on with
both DN sinks drawing from the dump node, or the other way round, so the follower that holds
dump at vtune must source or sink about 40 nA, and its tail gave about 13 nA. dump railed, and
each closing switch shared charge with vtune. A tail of eight devices let tt and ff_hot lock
(92 and 79 clocks) but left ss_cold unlocked and put the ff_hot overshoot at 145 %
(``doc/phase_lock.rst``, Attempts). Not mended: the steered pumps stay out of the circuit, and the
open items ``matched_pumps`` and ``pull_in_64`` stand.

Phase readout misread a clock at a wrap
---------------------------------------

Two full-length loop runs at tt (0 and +10 mV, commit eb1bb0b) were voided by their lock check
although their densities were within 0.02 of ideal. On one clock of each (and one more of the
0 mV run, before the count) P's wrap fell within 0.05 ns after CLK rising, and the readout gave
P's phase as 0.86 to 0.89 instead of 1. The comparator's reset switch closes one inverter before
the pulse that marks the wrap, so the timing node had already turned back up, and the readout
took the node's height on its way up as a point on the ramp. Fix: an instant between the node's
lowest point in the cycle and the wrap reads a whole cycle (``tools/waves.py``, commit 5422b7f),
with a test that lifts the node before the wrap. The same waveforms then read locked, with c
within 0.009 of its mean on every counted clock (``doc/loop.rst``).

Full scale under 20 mV at ss_cold (open)
-----------------------------------------

The loop's gain is gm/I_D, and both come from ibias, but their ratio still moves over the
corners. The transistor runs at +-10 mV read a slope of 0.92 times the ideal at tt, 1.12 at
ss_cold and 0.89 at ff_hot, and the model from the ss_cold block runs overloads above about
+-19.2 mV, where its 0 dBFS tone reads 23.7 dB (``doc/model.rst``, Records). The density rows
hold, since they are taken at +-10 mV, but a user at ss_cold loses the top 4 to 10 % of the
input range. Not mended: the DAC's share of I_D against the pair's gm would need trimming or a
gm that tracks the DAC unit over the corners. Open item ``full_scale_ss_cold``.
