Relaxation oscillator
=====================

Each half of the quantizer is a current-controlled relaxation oscillator (CCRxO), after the one in
"A 0.22-uW Single-Bit VCO-Based Time-Domain Sensor-to-Digital Front-End With Reduced Supply
Sensitivity" (H. Hu, S. Gupta), sections II and IV.A. The control current sunk from ``ctrl`` discharges
the timing capacitor from vdda. When ``ctrl`` is about 0.88 V below vdda the comparator trips, a
full-swing stage fires a PMOS reset switch that returns ``ctrl`` to vdda, and ``pulse`` gives one
positive pulse per reset. The frequency is close to f = 1/(C_T dV / I + td), with dV the trip depth
and td the time between the trip and the end of the reset.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Use
   * - oscillator
     - ctrl
     - timing node, sunk by the gm_stage cascodes (about 0.3 to 1.1 uA, 0.65 uA at lock at tt)
   * -
     - pulse
     - one full-swing positive pulse per reset, clocks the retimer's toggle flop
   * -
     - vbn
     - NMOS bias for the comparator's sink, decoupled inside each oscillator
   * -
     - vdda, vss
     - analog supply
   * - oscillator_pair
     - ctrlp ctrln pulsep pulsen vbn vdda vss
     - two oscillators, P and N

Circuit
-------

Under the phase lock the oscillators run at f0 = fs = 512 kHz, and the lock adds current until
I_osc = fs C dV. At tt that is 0.65 uA per side (about 0.21 uA from the mirror and 0.44 uA from
the lock sinks). The timing capacitor is five cap_mim_m3_1 units of 8.57 um by 8.57 um (147 fF
each), with the bottom plate on vdda so that supply steps move ``ctrl`` together with the trip
point. The trip device's gate adds about 0.6 pF over the ramp, so five units put f0 at fs at
0.65 uA.

The comparator's first stage is a large pfet_01v8 (eight fingers of W=16, L=2, 256 um^2) whose
source is vdda and whose gate is ``ctrl``. A PMOS cascode with its gate on vss keeps the trip
device's drain capacitance off the trip node. The sink is four of the bias block's vbn units
(W=0.55, L=16) as two series pairs in parallel, so it takes 500 nA once it leaves triode. The
trip node rises when the PMOS carries more than the sink, about 0.88 V below vdda at tt, 0.95 V
at ss_cold and 0.79 V at ff_hot. The trip point is measured from vdda, so f0 moves little with
the supply.

A weak PMOS latch (W=0.42, L=0.5) from ``fire`` back to the trip node makes the decision
regenerative. Three inverters follow (``fire``, ``armed``, ``resetb``). The first, which reads
the trip node, is W=1, L=1 on both sides rather than minimum size, because its threshold
decides when the slowly rising trip node of the drawn core counts as tripped (see Matching).
``resetb`` drives the reset switch (pfet_01v8, W=8, L=0.15) through a driver four times minimum,
and the pulse driver is not starved because the kit DFF accepts at most 1.5 ns of clock
transition. An L=4 inverter pair sets the reset width (about 12 ns at tt), after which ``clear``
pulls the trip node down against the latch.

Matching
--------

The oscillators sit outside both choppers, so their P/N frequency difference reaches DOUT as a
density offset of (df/f0)/g. The trip device dominates. Its Vt mismatch moves the trip point,
and it also shifts the gate's C-V curve, so the gate charge over the ramp moves with it. The
second effect means that a larger device needs fewer MIM units and gains little: with 128, 256
and 384 um^2 the estimate of sigma(fP - fN)/f0 is 0.104, 0.092 and 0.093 %. The MIM units add
about 0.035 % at five units.

Each sink's gate charge changes by about 25 fC when it leaves triode at a trip. On a bare vbn
that kick pulled the other oscillator, and ten samples with a shared vbn gave sigma = 0.26 %
with the two oscillators pushed apart to about +-0.3 %. With ideal buffers on vbn the same
samples gave 0.09 %. Each oscillator therefore carries 3.3 pF of NMOS gate on vbn.

The simulator adds an error of its own. An earlier short deck with ideal 0.65 uA control
currents gave sigma = 0.085 % at reltol = 1e-4 over ten samples whose mismatch was scaled down
by 10, and 0.009 % at reltol = 1e-5 with chgtol = 1e-16. On the testbench below, which starts
from its operating point, reltol no longer sets the floor. We measured the floor with nominal
devices at tt and 3 mV across the input, so that P and N run about 2.5 % apart in current and
drift in phase, while their true mismatch is zero. Besides ``mismatch_pct`` itself, P's and N's
curves were read at the same current at the third to the tenth level, which gives eight more
draws of the floor per run. The lowest levels are left out because the first window is timed
about 10 us after the operating point, while the gm_stage outputs still drift, and there P and N
differed by up to 0.15 %. That touches ``nonlinearity_pct`` by well under 0.1 % and
``mismatch_pct`` not at all.

.. list-table:: Floor of the testbench, nominal devices, tt, 3 mV input
   :header-rows: 1

   * - Solver settings (gear)
     - Schedule
     - CPU (s)
     - mismatch_pct (%)
     - rms over eight levels (%)
   * - reltol 1e-5, chgtol 1e-16
     - A
     - 621
     - 0.0068
     - 0.022
   * - reltol 3e-5, chgtol 1e-16
     - A
     - 447
     - 0.015
     - 0.025
   * - reltol 1e-4, chgtol 1e-16
     - A
     - 305
     - -0.030
     - 0.018
   * - reltol 1e-4, chgtol 1e-16
     - B
     - 268
     - 0.0057
     - 0.021
   * - reltol 1e-4, chgtol 1e-16
     - final
     - 164
     - -0.0082
     - 0.018

Schedule A stepped vtune from 0.50 to 1.15 V (0.37 to 2.05 uA at tt) and timed two periods a
window, three near 0.65 uA. Schedule B had a first draft of the present levels, one period of
settling near 0.65 uA and a 0.1 ns fine run. Neither had the ``.ic`` start. The last row is the
testbench as it stands, run through ``signoff sim`` from a scratch copy of the deck with the
input source set to 3 mV. The floor stays near 0.02 % rms whatever the tolerance, so it comes
from the circuit or the short windows rather than from reltol. A likely cause is the kick that
each trip puts on the shared vbn while the other oscillator is on its ramp. The floor is a
quarter of the 0.08 % target and adds about 2 % to a sigma of 0.1 % in quadrature, so the
testbench uses reltol = 1e-4 and chgtol = 1e-16, the cheapest setting tried.

Drawn core
~~~~~~~~~~

``oscillator_mismatch`` simulates the extracted core (the ``[[cell]]`` entry of oscillator_pair
in ``signoff/frontend.toml``), and there it first missed for three separate reasons. The runs
below are ``signoff sim signoff/frontend.toml oscillator --corner tt --samples 10 -j 2`` after
``make layout``, with the schematic run adding ``--schematic`` and ``-j 1``, all on 2026-12-22.
signoff judges the band of mean +- 3 sigma, with sigma over the ten samples.

.. list-table:: mismatch_pct (%) of the ten samples at tt
   :header-rows: 1

   * - Run
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - mean +- 3 sigma
   * - A: schematic, 84e93f9
     - 0.036
     - -0.090
     - -0.087
     - 0.026
     - 0.005
     - -0.104
     - -0.017
     - 0.082
     - 0.071
     - 0.046
     - -0.210 to 0.203
   * - B: drawn, 84e93f9
     - 0.030
     - 0.132
     - 0.017
     - -0.252
     - -0.157
     - 0.260
     - 0.341
     - -50.007
     - -0.371
     - -0.004
     - -52.4 to 42.4
   * - C: drawn, 33b106a
     - -0.224
     - -0.017
     - -0.096
     - -0.135
     - -0.158
     - -0.032
     - 0.090
     - -0.062
     - 0.029
     - 0.076
     - -0.360 to 0.255
   * - D: drawn, daeb18c
     - -0.123
     - 0.007
     - -0.098
     - -0.152
     - -0.085
     - 0.004
     - -0.025
     - -0.095
     - 0.127
     - -0.027
     - -0.290 to 0.197

The sample numbers are seeds, and each change of the drawn core renumbers its devices, so the
same seed draws other values in runs B, C and D. CPU (user time of the whole command) was
1816 s for A, 1606 s for B, 1862 s for C and 1997 s for D.

**Extra crossings.** Run B timed each period where ``ctrl`` crossed a level fixed at 0.45 V under
the supply. A reset of one oscillator dips the pair's vdda through the testbench's 10 ohm feed
(1.4 mV in sample 8), and the other ramp, whose capacitor sits on vdda, dips with it. When that
ramp was within the dip of the level, it crossed three times, and the window counted one period
too many: in sample 8, N read 956 kHz instead of 478 kHz at the fifth level, and the cubic at
0.65 uA turned that into -50 %. The earlier figures of 7.8 % and of -52 to +42 % (CI, 5191109)
fit the same pattern, but those runs were not examined. The testbench now takes the depth from
the pair's vdda pin and counts a crossing only after a reset (Testbench). Sample 8 of run B,
rerun with that measurement, reads -0.022 %.

**Fire inverter.** The other nine samples of run B spread three times wider than run A. We found
the cause with gate offsets: a scratch deck (not kept) drove the extracted pair from ideal
0.65 uA sinks, with the bias block on vbn and N half a period away, put 5 mV in series with the
gates of one group of P's devices at a time, and timed four of P's periods against the nominal
run. Multiplied by each group's Vt sigma in the kit, this gives the budget below. The kit's
nfet_01v8 scales its whole Vt shift with W and L, by 4.1 at W=0.42, L=0.15, so a minimum nfet
has a mismatch sigma of about 55 mV, against 13 mV from its area alone.

.. list-table:: Period sensitivity and share of sigma, one oscillator, tt
   :header-rows: 1

   * - Devices
     - Vt sigma (mV)
     - Drawn, minimum fire inverter (%/mV)
     - Share (%)
     - Drawn, fire inverter W=1, L=1 (%/mV)
     - Share (%)
   * - trip device, eight fingers
     - 0.37
     - 0.123
     - 0.045
     - 0.122
     - 0.045
   * - fire inverter nfet
     - 55 before, 4.5 after
     - 0.0017
     - 0.092
     - 0.0023
     - 0.010
   * - sink, four units
     - 0.80
     - 0.015
     - 0.012
     - 0.015
     - 0.012
   * - fire inverter pfet
     - 23 before, 5.9 after
     - 0.0005
     - 0.011
     - below 0.0001
     - below 0.001
   * - all FETs and the MIM units
     -
     -
     - 0.105
     -
     - 0.052

On the schematic the fire nfet moves the period by only 0.0003 %/mV (0.017 % of sigma), and
the trip device by 0.129 %/mV. In the drawn core the trip node carries about 35 fF of wiring,
because its tracks cross all three device rows to the strap, against a few fF of device
capacitance in the schematic. Once the trip device outruns the sink, the node rises slowly, and
the fire inverter's threshold decides when the oscillator has tripped. With the minimum
inverter the budget gives sigma(fP - fN)/f0 = 0.149 %. For sample 9 of run B the drawn Vt
values predict -0.33 % against -0.37 % simulated, most of it from the two fire nfets (P +71 mV,
N -115 mV). With the fire inverter at W=1, L=1 the budget gives 0.073 %, close to the
schematic, and the trip device is again three quarters of the variance. The larger inverter
adds about 0.5 % to the period at 0.65 uA (f0/fs 0.892 against 0.896).

**Phase of the two oscillators.** Run C still spread a little wider than the budget. The
testbench started both ramps at the supply, so the two oscillators ran nearly in phase, and a
pair whose frequencies matched well stayed that way through the whole sweep. With nominal
devices and ideal equal currents, the periods were 2.1886 us with the trips half a period
apart, 2.1871 us in phase (-0.071 %), 2.1876 us about 25 ns apart and 2.1890 us about 75 ns
apart, and 2.1886 us again from about 250 ns apart. Trips that close therefore pull both
oscillators. In the loop at zero input the two sit about half a period apart, which is where the
offset that this row bounds arises, so the testbench now starts N half a period ahead. Sample 8
of run C started that way read -0.095 % against -0.062 %. How strongly close trips pull the
pair near full scale, where the loop holds them close in phase, has not been studied.

Run D is the testbench and core as they stand. Its sigma is 0.081 %, so 3 sigma about the mean
is 0.244 %, under the row's 0.25 % (run C: 0.307 %). Its mean is -0.047 %, and the two ends of
the band are -0.290 % and +0.197 %. The row has only a maximum, so signoff reports the
negative end as meeting it by its sign alone and calls the row not measured. Counted with its
mean, the band of run D is therefore 0.04 % too wide on N's side, and the row stays open. The
mean comes from the draws rather than from the layout: the budget above, applied to the Vt
values that samples 1 to 9 drew, predicts a mean of -0.060 % and a sigma of 0.073 %, and the
nominal core reads -0.006 %. Between the prediction and run D the samples differ by 0.030 %
rms, which holds the MIM units, the testbench floor (about 0.02 %) and the pull of close trips
where the gm_stage's current mismatch makes the pair drift through them.

Testbench
---------

``benches/oscillator.sp`` drives the pair through gm_stage's own outputs, with the bias block
fed 500 nA, the input shorted through 10 kohm per side and the chopper held (chop high). A 0 V
ammeter sits between each gm_stage output and its ``ctrl`` pin, and its current is averaged over
the timed periods, so every point has its own measured current. Each ``pulse`` clocks a
sky130_fd_sc_hd__dfxbp_1 with D tied to Q_N on its own vddd, as in the retimer. vdda and vddd
come from {vdd} through 10 ohm each.

The supplies sit at their final values, and the transient starts from the operating point with
both ``ctrl`` nodes set to the supply (``.ic``), so both ramps start together from a clean reset
state. The earlier start from a supply ramp with ``uic`` left vbn at 0.63 V and vcas at 0.12 V
7 us into the run, against 0.93 V and 1.04 V in the operating point, and until vbn came up the
comparators, with no sink current, retriggered every 20 ns. That start cost more CPU than the
sweep, and the starved cascodes limited the sweep to 0.31 to 1.10 uA at tt where the settled
bias gives 0.37 to 2.05 uA for the same vtune levels. A free operating point without ``.ic``
can sit on the comparator's balance point, and at ff_hot it held both oscillators still for
23 us.

vtune steps through 11 levels from 0.585 to 0.927 V with 5 ns edges, chosen for 0.40 to 1.10 uA
per side at tt in steps of 0.07 uA. The lowest level gives 0.395 uA at tt, 0.345 uA at ss_cold
and 0.457 uA at ff_hot. With no DAC on the sum nodes the mirror alone carries about 0.37 uA at
tt, so the testbench cannot go lower. Each window's length comes from the period at its tt current times a
margin of 1.5, because a level runs up to 1.4 times slower at ss_cold. The first window lets
three periods pass, since the gm_stage outputs drift for about 15 us after the operating point.
In the other windows the first whole period after a step is already within 1e-4 of its settled
f/I, so timing starts at the first crossing after the step. The four windows around 0.65 uA
time two periods each and the other seven one, since one period is resolved to about 3e-5 and
``nonlinearity_pct`` needs far less. Periods are timed where the ramp is 0.45 V deep, measured
from the pair's own vdda pin (``vddapair``), which carries the capacitors' bottom plates. The
ramp is linear there, so interpolation across the 20 ns maximum step is exact. A crossing counts
only once the ramp has been reset to within 0.2 V of vdda since the last one, so a dip of one
ramp cannot be read as a period (see Matching). The deck also writes each window's spare time
after its last crossing, and a window timed past its end fails the run.

``benches/oscillator_post.py`` reads ``frequencies.txt`` (current and frequency of P and N at
each level, and the spare time) and prints the worse of the two ``nonlinearity_pct``,
``f0_ratio`` and ``mismatch_pct``. For the last two it reads each oscillator's f(I) at 0.65 uA
from a cubic through the four nearest levels, so the gm_stage mirrors' own mismatch does not
count. A straight chord between two levels would be off by up to about 0.015 % of f0, and
differently for P and N when their currents differ.

A second, short run gives the pulse edges, the dead time and the pair's supply current at
0.65 uA. Its vtune is interpolated between the two levels whose P currents enclose 0.65 uA,
and the run prints the current that it got (``fine_current_ua``). It lasts three periods at fs
times the same margin, and its maximum step is 0.5 ns. At ss_cold and about 0.53 uA, a 0.1 ns
step gave a pulse transition of 0.0620 ns and a dead time of 19.63 ns, the same as 0.5 ns to
0.3 %, for four times the CPU.

.. list-table:: Bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - nonlinearity_pct
     - worst of P and N over the swept currents (specification limit 2 %)
   * - f0_ratio
     - mean of P and N at 0.65 uA, over fs = 512 kHz
   * - mismatch_pct
     - 100 (fP - fN)/f0, both at 0.65 uA (project row: 3 sigma over ten samples at most 0.25 %)
   * - pulse_transition_ns
     - worst 10-90 % edge of either ``pulse`` at its flop's clock pin, 0.5 ns maximum step
   * - dead_ns
     - trip node crossing vdda/2 to ``resetb`` rising through 0.8 vdda, oscillator P
   * - supply_ua
     - average vdda current of the pair at 0.65 uA each, including both control currents
   * - fine_current_ua
     - P's control current in the short run

Results
-------

Schematic, nominal devices, from ``signoff sim signoff/frontend.toml oscillator --corner CORNER
--samples 0 -j 1`` at each corner (the corners include the MIM cap's high and low corners at
ss_cold and ff_hot). f0/fs is taken at 0.65 uA per side, so at ss_cold and ff_hot it shows how far
the lock must move the current. CPU is the user time of the whole command on one thread, with
about 12 s of model loading and the post script. With nominal devices P and N run in phase and ``mismatch_pct`` reads
zero.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current range (uA)
     - f0/fs at 0.65 uA
     - Nonlinearity (%)
     - Dead time (ns)
     - Pulse edge (ns)
     - Supply (uA)
     - CPU (s)
   * - tt
     - 0.395 to 1.099
     - 1.0127
     - 0.60
     - 12.3
     - 0.050
     - 1.59
     - 90
   * - ss_cold
     - 0.345 to 0.932
     - 0.8678
     - 0.51
     - 19.6
     - 0.062
     - 1.51
     - 65
   * - ff_hot
     - 0.457 to 1.259
     - 1.2206
     - 0.83
     - 9.0
     - 0.048
     - 1.81
     - 120

The pulse edge is far under the kit DFF's 1.5 ns clock limit at ss_cold. At tt the frequency
against current is 321, 433, 542, 646, 751 and 854 kHz at 0.395, 0.539, 0.680, 0.819, 0.959 and
1.099 uA.

Ten fixed-seed mismatch samples at tt, from ``signoff sim signoff/frontend.toml oscillator
--corner tt --samples 10 -j 3``:

.. list-table::
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - mismatch_pct (%)
     - 0.028
     - -0.090
     - -0.078
     - 0.035
     - -0.010
     - -0.114
     - -0.008
     - 0.089
     - 0.060
     - 0.041

The mean is -0.005 % and sigma 0.069 %, so 3 sigma about the mean spans -0.210 to 0.201 %, and
``oscillator_mismatch`` is met (at most 0.25 %). Sigma is under the 0.08 % target, and it still
holds the floor of about 0.02 % measured above. Over the same samples the nonlinearity was 0.63
to 0.66 %, f0/fs 1.0128 to 1.0142, the dead time 12.25 to 12.48 ns and the pulse edge 0.049 to
0.052 ns. One sample took 133 to 162 s of CPU (ngspice alone, about 145 s typical), and the
eleven runs at three at a time took 9.9 minutes of wall time on a machine shared with three
other simulations.

Extracted core with the W=1, L=1 fire inverter and the present testbench (commit daeb18c,
2026-12-22), nominal devices. The ss_cold and ff_hot rows are ``signoff sim
signoff/frontend.toml oscillator --corner CORNER --samples 0 -j 1``, and the tt row is the
nominal run of run D. CPU is the user time of the whole command.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nonlinearity (%)
     - f0/fs at 0.65 uA
     - Dead time (ns)
     - Pulse edge (ns)
     - Supply (uA)
     - CPU (s)
   * - tt
     - 0.81
     - 0.8917
     - 29.4
     - 0.383
     - 2.08
     - (in run D)
   * - ss_cold
     - 0.67
     - 0.7699
     - 49.5
     - 0.412
     - 1.87
     - 154
   * - ff_hot
     - 0.97
     - 1.0605
     - 21.7
     - 0.302
     - 2.62
     - 224

``oscillator_linearity`` (at most 2 %) holds at all three. The wiring of the drawn core lengthens
the dead time and the pulse edge against the schematic, and the edge stays far under the flop's
1.5 ns. With N half a period away, the nominal ``mismatch_pct`` reads -0.006 % at tt, -0.013 %
at ss_cold and 0.016 % at ff_hot, which is the testbench floor.

Limits of this cut
------------------

The lowest ``ctrl`` level is about vdda - 0.98 V at ss_cold (0.64 V), and the gm_stage cascodes
must stay saturated down to it. The testbench cannot reach the loop's lowest currents (about
0.3 uA at tt) because it has no DAC on the sum nodes. The Results above are from the schematic
with the minimum fire inverter and the earlier testbench. The drawn core's figures are in
Matching (Drawn core) and in the oscillator core layout document.
