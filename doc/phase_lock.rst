Matched pumps and a corner-tracking start (attempts)
====================================================

This page records a redesign of the phase lock's pumps and start-up that is not in the present
circuit. ``circuits/phase_lock.spice`` today mirrors the UP sources from vbp and the DN and
offset sinks from an nfet diode, with C1 split between vdda and vss so that the supply ramp
presets it to 0.47 vdd (``doc/loop.rst``). With trapezoidal integration on commit 926dfef its
phaselock runs read lock_clocks 20, 120 and 91, c = 0.329, 0.285 and 0.384, ripple 0.012, 0.024
and 0.014 and overshoot 16.9, 13.5 and 9.1 % at tt, ss_cold and ff_hot (``signoff sim
signoff/frontend.toml phaselock --corner tt,ss_cold,ff_hot -j 3``), so ``lock_startup`` and
``lock_stability`` hold but the lock point misses 0.34 +- 0.02 at both extremes.

The redesign below derives UP, DN and the offset from one reference diode, steers the pump
currents instead of switching them, and in its first form presets C1 from a replica of the lock
sink at start-up and doubles the pump currents for the first part of the pull-in. Its static
balance met every target, but none of its three forms locked at every corner within the
phaselock bench's clocks (Attempts, at the end), so the circuit kept the earlier pumps. The
commits named here are on the history of main (merge commit 78c66d1).

The detector and filter are as in the present circuit. Each oscillator has a three-state
phase-frequency detector in the retimer (UP set by CLK falling, DN by the oscillator's pulse,
both cleared once both are set), each detector drives one charge pump, and a constant offset sink
pulls vtune down every clock, so the pumps must deliver net UP, which puts the lock point below
c = 1/2. The filter is R = 1.5 Mohm in series with C1 = 16 pF, with the lock sinks' gates
(0.9 pF) as C2.

Static balance
--------------

Take oscillator i at phase phi_i at CLK rising. At CLK falling it sits at phi_i + 1/2, so its
wrap follows CLK falling by e_i = 1/2 - phi_i of a period T (with f0 = fs). For e_i > 0 the
detector gives an UP pulse of e_i T, for e_i < 0 a DN pulse of -e_i T (the wrap came first), and
the clear pulse is common to both and cancels with matched pumps. With c the mean phase and d
half the phase difference (phi_P = c + d, phi_N = c - d), the charge into vtune in one clock is

    Q / T = I_UP,P max(e_P, 0) - I_DN,P max(-e_P, 0) + I_UP,N max(e_N, 0) - I_DN,N max(-e_N, 0) - I_off

with e_P = 1/2 - c - d and e_N = 1/2 - c + d. With matched pumps (every UP and DN equal to I),
Q = 0 gives

    c = 1/2 - I_off / (2 I)

whatever d is. The offset is one unit against three in each DN sink, so c = 1/3.

With mismatch the balance depends on d, which the modulator moves over the whole cycle. Taking
d evenly spread over a cycle, the mean of max(e, 0) is (1 - c)^2 / 2 and that of max(-e, 0) is
c^2 / 2, so with U = I_UP,P + I_UP,N and D = I_DN,P + I_DN,N

    U (1 - c)^2 - D c^2 = 2 I_off,    c = (U - 2 I_off) / (U + sqrt(U^2 - (U - D)(U - 2 I_off)))

which the pumps bench evaluates. Near c = 1/3 a relative error u in U moves c by 0.22 u, an
error in D by -0.056 times its size, and an error in I_off by -0.17 times its size. The form
c = 0.25 + (0.5 I_UP - I_off) / (2 I_DN) quoted in finding 27 gives the same c for matched
pumps, but it does not follow from the detector's pulses and weighs UP and DN errors as 0.25
and -0.09.

Pumps
-----

.. list-table::
   :header-rows: 1

   * - Branch
     - Devices
     - Current (tt)
     - Reason
   * - reference
     - pfet_01v8_lvt 1.52/4 from vbp into three units under a cascode diode (nfet_01v8 0.84/4)
     - 19.9 nA
     - every pump current is a copy of this diode
   * - unit
     - two nfet_01v8 W=0.84 L=20 in series (33.6 um^2)
     - 6.6 nA
     - moderate inversion at the kit's longest bin; three units are ten times the area of
       the earlier L=8 DN sink
   * - DN sink (each pump)
     - three units and a cascode
     - 19.9 nA
     - the same device as the reference
   * - offset
     - one unit and a cascode
     - 6.6 nA
     - a whole-unit third of a DN sink at the same length
   * - UP feed
     - three units and a cascode into a PMOS diode (two pfet_01v8_lvt W=6 L=20 in series) under
       a cascode diode (pfet_01v8_lvt 6/4)
     - 19.9 nA
     - ties UP to the same reference
   * - UP source (each pump)
     - the PMOS string and a cascode
     - 19.9 nA
     - 1:1 copy of the PMOS diode
   * - switches
     - four nfet_01v8_lvt 1.26/0.15 a pump: UP and DN to vtune, and their complements to dump
     - 
     - alike, so UP and DN inject alike; wide enough for the UP switch, whose source sits at
       vtune, to pass its current at ss_cold
   * - dump follower
     - five-transistor amplifier, tail nfet_01v8 0.84/20 from the reference, 0.45 pF on dump
     - about 13 nA
     - holds dump at vtune

The cascodes hold every copy's drain at the diode's. Without them the copies sat at vtune or
vdda - vtune while the diodes sat at their own gate voltage, and in moderate inversion the
drain-induced barrier lowering put UP 13 % above DN at ff_hot (static c = 0.373).

The sources never stop. An inverter gives each detector output its complement, and the
complement steers the current to dump, which a follower holds at vtune. The nodes under the
switches therefore stay near vtune whether a pump is on or off, and share no charge with vtune
when a switch closes. With switched sources (as before) the node under an UP switch charged
towards vdda and the node under a DN switch discharged to vss between pulses, and closing the
switch dumped C (vdda - vtune) or C vtune into vtune every clock. With 3 fF and 20 nA this is as
large as a third of the pump's charge a clock, and it changes sign between ss_cold and ff_hot.
A switch opens as its partner closes, so the partner takes most of its channel charge, and all
four switches of a pump are the same device, so what is left is the same for UP and DN.

In one clock the dump node gives up the DN current of a pump whose UP is on and takes the UP
current of a pump whose DN is on, so the follower supplies the mean, which equals the offset
current when locked. During an UP pulse of 0.16 T the 0.45 pF holds dump within about 15 mV.

The pumps bench (``signoff sim signoff/frontend.toml pumps --corner CORNER -j 1``, vtune held
at 0.94, 0.85 and 0.75 V, commit 373450c, about 20 CPU-seconds for the ten samples of a corner
and 2 for the nominal run) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - UP (each)
     - DN (each)
     - offset
     - c_static
     - sigma of c_static, 10 samples
     - block supply
   * - tt
     - 19.87 nA
     - 19.87 nA
     - 6.64 nA
     - 0.3330
     - 0.0033 (0.328 to 0.339)
     - 73 nA
   * - ss_cold
     - 17.94 nA
     - 18.13 nA
     - 6.06 nA
     - 0.3305
     - 0.0036 (0.325 to 0.337)
     - 66 nA
   * - ff_hot
     - 21.37 nA
     - 21.42 nA
     - 7.16 nA
     - 0.3325
     - 0.0030 (0.328 to 0.338)
     - 85 nA

The same bench on the switched pumps gave sigma = 0.025 at tt (finding 27). signoff draws the
ten samples of ``pump_spread`` at every corner, since the row names no corners.

Hold
----

With TESTEN high the retimer holds both detectors cleared, the reference diode and its cascode
are pulled to vss, so no pump or offset current flows, and five pull-ups take the nodes under the
UP, DN and offset switches to vdda, so every switch on vtune sits at VGS = -vtune. The pull-ups
are pfet_01v8 0.42/2. At L = 0.15 their leakage at VGS = 0 in normal operation put about 1 nA
into the UP and DN nodes at ff_hot, which moved UP 9 % above DN. The preset switch is a PMOS with
its gate at vdda after release, and its other side is pulled to vss, so it too is held off by
vdda - vtune in hold.

The hold bench (``signoff sim signoff/frontend.toml hold --corner CORNER``, commit 373450c, under
2 CPU-seconds each) reads a leakage of 0.010, 0.003 and 0.70 pA on vtune and a droop of
0.0009, 0.0003 and 0.061 % of f0 at tt, ss_cold and ff_hot, against the 0.1 % of ``hold_droop``.
The wider switches doubled the ff_hot leakage (0.34 pA at W = 0.42).

Pull-in
-------

The lock point in vtune spreads with the oscillator: about 0.937 V at ss_cold, 0.849 V at tt and
0.751 V at ff_hot, where one side's lock sink carries about 0.65, 0.47 and 0.31 uA (DC sweep of
one side's sink with its drain at 0.5 V). The supply ramp used to leave C1 at 0.47 vdd (0.76,
0.85 and 0.93 V), 180 mV from the lock at both ends, and the pumps slew 2 I_cp / C1, about
2.5 mV a clock, which took 121 clocks at ss_cold.

A replica of one string of a lock sink at about 0.135 uA (a third of one side's current, trimmed
to 0.85 V at tt) from vbp gives the sink's threshold at each corner, and a follower with about
1 uA of tail drives C1 to it directly. Through R the filter would take 24 us. A diode alone on C1
never reached its value at ff_hot, because the supply ramp couples C1 up to 0.9 V and the
diode's pull-down fades as it gets close. The replica follows the sink's threshold but not the
oscillator's spread, so it leaves tens of millivolts at the ends:

.. list-table::
   :header-rows: 1

   * - Corner
     - C1 at release
     - lock vtune
     - left to slew
     - release
     - boost ends
   * - tt
     - 0.840 V
     - 0.849 V
     - 9 mV
     - 16.4 us
     - 75.6 us
   * - ss_cold
     - 0.865 V
     - 0.937 V
     - 72 mV
     - 17.6 us
     - 100.7 us
   * - ff_hot
     - 0.816 V
     - 0.751 V
     - 65 mV
     - 15.0 us
     - 54.2 us

(start-up transient of the pumps bench with vtune on the sinks' gates alone, commit 373450c;
times from the start of the 10 us supply ramp, whose end is clock 0 of ``lock_clocks``).

A second reference device beside ``xp_ref`` doubles the reference current until a second timer
ends it, which doubles every pump current and the offset with them. The lock point is a ratio of
those currents, so it does not move, and only the slew and the loop gain double during the
pull-in. The step of ``lock_stability`` comes after the boost has ended.

Both timers are MIM capacitors charged from vbp (1.52/4 into 0.29 pF for the preset, 0.42/8 into
0.29 pF for the boost), each read by a long inverter (0.42/4) and a minimum one. There is no
clocked logic. After release the timers sit at vdda with no current, the replica's feed and the
follower's tail are cut, and the follower's output is pulled to vss. The block draws about 1 uA
more during the preset and nothing extra afterwards. The pumps bench's start-up transient prints
``preset_release_us``, ``boost_end_us`` and ``preset_v``, and writes ``pumps_startup.txt`` with
both timers, both release signals, the replica, C1 and vtune.

The locked runs show that the preset does not set the pull-in time on its own. At tt C1 starts
9 mV from the lock, yet the first phase error (the detectors start at an arbitrary phase) drives
vtune 50 to 60 mV away and back with the boosted pumps, c slips through several cycles until
clock 54, and it then creeps from 0.22 to 0.33 over the next 30 clocks with vtune already within
1 mV of its final value. That tail is the loop's own integral settling (R C1 = 24 us, 12 clocks),
so ``lock_clocks`` read 75 at tt. At ss_cold the slew from 0.83 V took until clock 86 on commit
6de5fca, and c still swung through the lock point at clock 112, where the step came. On 373450c
the boosted pumps first drove vtune the wrong way at ss_cold (0.846 V at clock 14 down to
0.784 V at clock 30) while c slipped, and vtune then climbed about 1 mV a clock, reaching
0.91 V by clock 120. While the phase slips the detectors' mean output is a small part of the full
pump current, so the 72 mV that the preset leaves at ss_cold costs far more than 72 / 2.5 clocks.
Without the boost the tt run had not locked by clock 112 either, so the boost does shorten the
pull-in. A pull-in of 64 clocks at every corner needs both a preset that follows the oscillator's
spread (so that the phase never slips) and a faster loop in the last 30 clocks. The lock bench
keeps its step at clock 160, because ss_cold has not been seen to lock before clock 120 on the
present circuit.

Runs
----

``signoff sim signoff/frontend.toml phaselock --corner CORNER --out DIR`` (one thread each, three
at a time with other work on the machine). The figures are read by ``benches/phaselock_post.py``
after the merge of the timing-node readout; the interpolated readout's values are given for
comparison. CPU seconds are ngspice's user time.

.. list-table::
   :header-rows: 1

   * - Circuit, bench
     - Corner
     - CPU s
     - lock_clocks
     - overshoot
     - c (interpolated)
     - ripple
     - jitter rms
     - vtune
   * - 6de5fca, step at clock 112
     - tt
     - 2114
     - 75 (78)
     - 16.9 %
     - 0.328 (0.324)
     - 0.015
     - 0.0035
     - 0.851 V
   * - 6de5fca, step at clock 112
     - ss_cold
     - 2122
     - not locked
     - 6.3 %
     - 0.359, still moving
     - 0.180
     - 0.056
     - 0.938 V
   * - 6de5fca, step at clock 112
     - ff_hot
     - 1906
     - 51 (54)
     - 23.7 %
     - 0.333 (0.324)
     - 0.012
     - 0.0041
     - 0.755 V
   * - 6de5fca without the boost (its switch gate on vdda), step at clock 112, after 40
     - tt
     - 2156
     - not locked
     - 11.3 %
     - 0.260, still slipping
     - 0.48
     - 0.12
     - 0.851 V
   * - 373450c, step at clock 120
     - tt
     - 2476
     - not locked
     - 19.3 %
     - 0.312, still settling
     - 0.16
     - 0.048
     - 0.851 V
   * - 373450c, step at clock 120
     - ss_cold
     - 2301
     - not locked
     - (92.5 %, vtune still slewing)
     - 0.215, still slipping
     - 0.46
     - 0.14
     - 0.911 V

On 373450c at tt, c slipped once more at clock 80 and then sat at 0.338 to 0.345 from clock 104,
too late for the 32 clocks of hold before the step at clock 120.

The timing-node readout moved c by +0.005 at tt and +0.009 at ff_hot against the interpolated
one on these runs, and cut the ripple from about 0.05 to 0.015.

Power
-----

In operation the block draws the reference, the UP feed, one pump current a pump (the UP source
feeds the DN sink through dump when both are off), the offset and the dump follower: the pumps
bench reads 73 nA at tt (0.13 uW), 66 nA at ss_cold and 85 nA at ff_hot, against about 0.06 uW
for the switched pumps.

Attempts
--------

Three forms of the steered pumps were run in the phaselock bench, each at the three corners.

.. list-table::
   :header-rows: 1

   * - Form (commit)
     - tt
     - ss_cold
     - ff_hot
   * - 1. Replica preset and pump boost (6de5fca, gear)
     - locked at 75, c = 0.328
     - not locked by 112
     - locked at 51, c = 0.333, overshoot 23.7 %
   * - 1. The same with wider switches (373450c, gear)
     - not locked by 120 (c 0.338 to 0.345 from clock 104)
     - not locked by 120, vtune 0.911 V
     - not run
   * - 2. No preset and no boost, C1 split as in the present circuit (5235c5e less its follower change, trap, step
       at 160)
     - not locked, vtune 0.850 V but c wandering (ripple 0.32)
     - not locked, vtune 0.815 V against 0.937 V
     - locked at 98, c = 0.316, overshoot 22.9 %
   * - 3. Form 2 with the dump follower's tail at eight devices (5235c5e, trap, step at 160)
     - locked at 92, c = 0.316, overshoot 19.4 %
     - not locked, vtune 0.925 V, c wandering
     - locked at 79, c = 0.320, overshoot 145 %

Form 3 was made because of a fault found in form 2. While the loop pulls in, both UP switches
can stay on with both DN sinks drawing from dump, or the other way round, so the dump follower
must source or sink about 40 nA, while its tail of two units' worth gave about 13 nA. dump then
rails, the nodes under the switches leave vtune, and each closing switch shares charge with
vtune. A tail of eight devices (about 105 nA, 0.16 uW more) let tt and ff_hot lock, but the lock
point sat at 0.316 to 0.320, ss_cold still did not lock by clock 160, and ff_hot's step response
overshot by 145 %, so the form was not taken. The causes of the slow ss_cold pull-in and the
ff_hot overshoot in form 3 were not analysed. The folders of forms 2 and 3 were made by
``signoff sim signoff/frontend.toml phaselock --corner tt,ss_cold,ff_hot -j 3`` in a working
copy of that branch.
