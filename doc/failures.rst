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
