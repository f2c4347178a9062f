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
regenerative. Three inverters follow (``fire``, ``armed``, ``resetb``). ``resetb`` drives the
reset switch (pfet_01v8, W=8, L=0.15) through a driver four times minimum, and the pulse driver
is not starved because the kit DFF accepts at most 1.5 ns of clock transition. An L=4 inverter
pair sets the reset width (about 12 ns at tt), after which ``clear`` pulls the trip node down
against the latch.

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

The simulator's own error is of the same order. With reltol = 1e-4, ten samples whose devices
all had their mismatch scaled down by 10 still gave sigma = 0.085 %, and with reltol = 1e-5 and
chgtol = 1e-16 they gave 0.009 %. The bench uses the tighter settings.

Testbench
---------

``benches/oscillator.sp`` drives the pair through gm_stage's own outputs, with the bias block
fed 500 nA, the input shorted through 10 kohm per side and the chopper held (chop high). The
bench steps vtune through 11 levels from 0.50 to 1.15 V, which sweeps the current per side from
about 0.3 to 1.1 uA at tt. A 0 V ammeter sits between each gm_stage output and its ``ctrl`` pin,
and its current is averaged over the counted periods, so every point has its own measured
current. Each ``pulse`` clocks a sky130_fd_sc_hd__dfxbp_1 with D tied to Q_N on its own vddd, as
in the retimer. vdda and vddd come from {vdd} through 10 ohm each, and the run starts from a
supply ramp with ``uic``.

Each window settles for 1.5 periods and then times five periods where ``ctrl`` falls through
vdda - 0.45 V. The ramp is linear there, so interpolation across the 20 ns maximum step is exact.
``benches/oscillator_post.py`` reads ``frequencies.txt`` (current and frequency of P and N at
each level) and prints the worse of the two ``nonlinearity_pct``, ``f0_ratio`` and
``mismatch_pct``. For the last two it interpolates each oscillator's f(I) to 0.65 uA, so the
gm_stage mirrors' own mismatch does not count. A second, short run near 0.65 uA with a 0.5 ns
step gives the pulse edges, the dead time and the pair's supply current.

.. list-table:: Bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - nonlinearity_pct
     - worst of P and N over about 0.3 to 1.1 uA (specification limit 2 %)
   * - f0_ratio
     - mean of P and N at 0.65 uA, over fs = 512 kHz
   * - mismatch_pct
     - 100 (fP - fN)/f0, both at 0.65 uA (project row: 3 sigma over ten samples at most 0.25 %)
   * - pulse_transition_ns
     - worst 10-90 % edge of either ``pulse`` at its flop's clock pin
   * - dead_ns
     - trip node crossing vdda/2 to ``resetb`` rising through 0.8 vdda, oscillator P
   * - supply_ua
     - average vdda current of the pair near 0.65 uA each, including both control currents

Results
-------

Schematic, nominal devices, from ``signoff sim signoff/frontend.toml oscillator --corner CORNER
--samples 0 -j 1`` at each corner (the corners include the MIM cap's high and low corners at
ss_cold and ff_hot). f0/fs is taken at 0.65 uA per side, so at ss_cold and ff_hot it shows how far
the lock must move the current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current range (uA)
     - f0/fs at 0.65 uA
     - Nonlinearity (%)
     - Dead time (ns)
     - Pulse edge (ns)
     - CPU (s)
   * - tt
     - 0.31 to 1.10
     - 1.016
     - 0.74
     - 12.3
     - not measured
     - 685
   * - ss_cold
     - 0.27 to 1.00
     - 0.871
     - 0.59
     - not measured
     - not measured
     - 479
   * - ff_hot
     - 0.34 to 1.17
     - 1.225
     - 0.95
     - 9.0
     - 0.05
     - 878

At tt the frequency against current is 252, 433, 565, 691 and 854 kHz at 0.31, 0.54, 0.71, 0.88
and 1.10 uA. In these runs the fine second run kept vtune at its first level, so at tt and
ss_cold the second trip fell past its end and the edge measures failed. The bench now sets two
points in the altered PWL and runs four of the slowest periods, which has not been run yet.

The mismatch figures above come from a shorter deck with ideal 0.65 uA control currents, not from
this bench. Ten samples of this bench at tt have not been run, so ``oscillator_mismatch`` is not
measured yet. The estimate for the present circuit is sigma(fP - fN)/f0 of about 0.1 %, so
3 sigma would be about 0.3 % against the row's 0.25 %.

Limits of this cut
------------------

One corner of this bench takes 8 to 15 CPU-minutes with reltol = 1e-5, which is too long for three
corners and ten samples in CI. The lowest ``ctrl`` level is about vdda - 0.98 V at ss_cold (0.64 V),
and the gm_stage cascodes must stay saturated down to it. The core has not been drawn, so every
figure here is from the schematic.
