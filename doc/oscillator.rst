Relaxation oscillator
=====================

Each half of the quantizer is a current-controlled relaxation oscillator (CCRxO), after the one in
"A 0.22-uW Single-Bit VCO-Based Time-Domain Sensor-to-Digital Front-End With Reduced Supply
Sensitivity" (H. Hu, S. Gupta), sections II and IV.A. The control current sunk from ``ctrl`` discharges
the timing capacitor from vdda. When ``ctrl`` is about 0.9 V below vdda the comparator trips, a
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
     - timing node, sunk by the gm_stage cascodes (0.10 to 0.35 uA, 0.22 uA at zero input)
   * -
     - pulse
     - one full-swing positive pulse per reset, clocks the retimer's toggle flop
   * -
     - vbn
     - NMOS bias for the comparator's starving sink
   * -
     - vdda, vss
     - analog supply
   * - oscillator_pair
     - ctrlp ctrln pulsep pulsen vbn vdda vss
     - two oscillators, P and N

Circuit
-------

The timing capacitor is twenty cap_mim_m3_1 units of 8.57 um by 8.57 um (153 fF each, 3.06 pF in
all), with the bottom plate on vdda. C_T is a count of units. The count is set by the DAC's phase
step, not by f0 alone: one RZ pulse of I_D = 212 nA for 977 ns must move the phase difference by no
more than about 0.07 of a cycle, or the loop slips near full scale (the quantizer study's section on
the transistor loop). An earlier cut had eight units (1.22 pF, f0 = 205 kHz) and slipped at +15 mV.
The forty units of the pair fit an 8 by 5 common-centroid array when the core is drawn.

The comparator's first stage is a pfet_01v8 (W=1, L=0.5) whose source is vdda and whose gate is
``ctrl``, against an nfet_01v8 sink on vbn. The sink is five of the bias block's vbn units
(W=0.55, L=16, 500 nA) in series, so it takes 100 nA. The trip node rises when the PMOS carries
more than the sink, which happens at a fixed VSG (0.86 V at tt). The trip point is therefore measured
from vdda, and f0 does not move with the supply. The crossbar current of this stage can never exceed
the sink's 100 nA, and it flows only near the end of each ramp.

A weak PMOS latch (W=0.42, L=0.5) from the ``fire`` node back to the trip node makes the decision
regenerative. Without it, the reset switch starts to conduct while the trip node is still moving,
and the loop settles into a slow linear equilibrium instead of oscillating. Three minimum inverters
follow (``fire``, ``armed``, ``resetb``), so the reset gate and ``pulse`` switch only after the latch
has snapped. ``resetb`` drives the reset switch (pfet_01v8, W=8, L=0.15, about 1 mA) through a gate driver four
times minimum, and the pulse driver, which is not starved because the kit DFF accepts at most 1.5 ns of clock transition.

The reset width is set by an inverter of L=4 devices loaded by another L=4 inverter, about 9 ns at
tt. After it, ``clear`` turns on a minimum NMOS that pulls the trip node down against the latch,
which ends the reset. The switch returns ``ctrl`` to vdda within about 5 ns, so the remaining width is
margin for the slow corner. From a supply ramp with no operating point, ``ctrl`` follows vdda through
C_T, the trip device stays off, and the first ramp starts by itself.

The dead time is the time from the trip node crossing vdda/2 to ``resetb`` rising through 0.8 vdda.
The control current's charge is lost during this interval.

Comparator delay table
----------------------

``python3 -m tools.delay_table`` simulates the oscillator alone with an ideal control current and a
vbn diode fed 250, 500 and 1000 nA, and writes ``tables/delay_tt.csv``, ``delay_ss_cold.csv`` and
``delay_ff_hot.csv``. Each row gives the ramp slope, the trip depth below vdda (dynamic, and static
from a DC sweep of the first stage alone), the delay from the ramp crossing the static trip point to
the trip node crossing vdda/2, the dead time and the frequency. The tables use the kit's nominal
MIM cap at every corner. We chose the 100 nA sink from these tables. At tt the delay is 504 ns at
0.10 uA and 335 ns at 0.35 uA on the 3.06 pF ramp, but the ramp keeps running during it, so it only
deepens the trip by 20 to 42 mV (0.874 to 0.896 V below vdda over the range, against 0.854 V static).
Doubling the sink shortens the delay by about 30 % and deepens the static trip by 43 mV. The dead time
(12.2 ns at tt) does not depend on the sink, because the reset width delay sets it.

Testbench
---------

``benches/oscillator.sp`` drives the pair through cascoded nfet_01v8 mirrors (W=1, L=4, cascode
W=1, L=1), as at the gm_stage outputs, and steps both control currents through 11 values from 0.10
to 0.35 uA. The cascode gate comes from two stacked L=8 diodes at 500 nA (vcas near 1 V), which
keeps the mirror ratio within 0.3 % over the sweep. Each ``pulse`` clocks a sky130_fd_sc_hd__dfxbp_1
with D tied to Q_N on its own vddd. vdda and vddd come from {vdd} through 10 ohm each, and vbn comes
from the bias block fed 500 nA. The run starts from a supply ramp with ``uic``.

Each window settles for 1.5 periods and then times five periods where ``ctrl`` falls through
vdda - 0.45 V. The ramp is linear there, so interpolation across the 20 ns maximum step is exact.
The run uses gear integration with reltol = 1e-4. With the default reltol of 1e-3, two identical
oscillators differed by up to 0.1 %, and with 1e-4 they agree to the printed digits.
``benches/oscillator_post.py`` reads ``frequencies.txt`` from the run folder and prints the worse of
the two oscillators' ``nonlinearity_pct`` (largest departure from the least-squares line over the
fitted span, from ``tools/measure.py``). A second, short run at 0.22 uA with a 0.5 ns step gives the
pulse edges and the dead time, because the long run's step blurs the 10 % point of a sub-ns edge.
One corner takes about 3 minutes.

.. list-table:: Bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - nonlinearity_pct
     - worst of P and N over 0.10 to 0.35 uA (specification limit 2 %)
   * - f0_khz, f0_ratio
     - frequency of P at 0.22 uA, and its ratio to fs = 512 kHz
   * - mismatch_pct
     - (fP - fN)/fP at 0.22 uA. It is zero on the schematic and meant for the extracted core
   * - pulse_transition_ns
     - worst 10-90 % edge of either ``pulse`` at its flop's clock pin
   * - dead_ns
     - trip to end of reset, oscillator P
   * - supply_ua
     - average vdda current of the pair at 0.22 uA each, including both control currents

Results
-------

Schematic, from the full ``signoff run signoff/frontend.toml`` on 2026-12-21 (the corners include
the MIM cap's high and low corners at ss_cold and ff_hot).

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 (kHz)
     - f0/fs
     - Nonlinearity (%)
     - Dead time (ns)
     - Pulse edge (ns)
     - Pair supply (uA)
   * - tt
     - 79.8
     - 0.156
     - 0.30
     - 12.2
     - 0.06
     - 0.48
   * - ss_cold
     - 64.5
     - 0.126
     - 0.23
     - 18.7
     - 0.07
     - 0.46
   * - ff_hot
     - 102.8
     - 0.201
     - 0.39
     - 8.9
     - 0.05
     - 0.58

The departure from the line stays under 0.4 % at every corner. The frequency per unit current falls
slightly over the range, mostly from the fixed dead time and the comparator's slope-dependent
overshoot. The pair's supply current less the two 0.22 uA control currents is the comparators and
logic, about 20 nA per oscillator at tt. ``mismatch_pct`` prints 0.04 % at ff_hot on the schematic,
which is the bench's own timing resolution, not mismatch.

Corner spread of f0
-------------------

f0 moves by -19 % at ss_cold and +29 % at ff_hot. The supply does not contribute, but the MIM cap's
corner (+11.5 % at ss_cold, -11 % at ff_hot) and the trip depth (0.93 V at ss_cold, 0.86 V at tt and
0.76 V at ff_hot at 0.22 uA) move f0 in the same direction at each locked corner. A trip point at a
fixed fraction of vdda would cancel most of the cap corner at the locked corners (vdda is low where
the cap is high), but it would move f0 by -19 % to +25 % at the supply crossings. At ff_hot the
bench's f0 at 0.22 uA is 0.20 fs, next to the quantizer's hole at 1/5. In the loop the oscillators
run faster there (118 kHz, 0.23 fs), because the mirrors carry more current, and the loop misses its
density row. A coarse C_T trim (units switched in, as in the reference design's section IV.A) or
the phase lock are the remedies for the spread.

Limits of this cut
------------------

The lowest ``ctrl`` level is about vdda - 0.93 V at ss_cold (0.69 V), and the gm_stage cascodes must
stay saturated down to it. Only the schematic has been simulated. No mismatch samples or supply
crossings were run on this block.
