Quantizer study
===============

The quantizer is the oscillator pair itself. Each oscillator wraps once per cycle and toggles its
flop, the two toggles are sampled on CLK rising, and DOUT is their XOR. DOUT is therefore the parity
of the difference between the two wrap counts. It is 1 when the clock edge falls between a wrap of P
and the matching wrap of N. Seen as a first-order delta-sigma loop, the integrator is the phase
difference and the comparator threshold is N's own phase at the sampling edge. That threshold
advances by f0/fs of a cycle every clock. When f0/fs sits near a ratio p/q of small integers, the
threshold repeats every q clocks, the loop falls into a limit cycle and its idle tones land in band.
This study places f0 and g = I_D/I_osc so that the loop stays out of those holes over the whole
spread of f0. That free-running placement was the first attempt, and it fails. The design now locks
the oscillators' mean phase to CLK, which the last part of this document covers (Phase lock to CLK).

Event model
-----------

``model/quantizer.py`` simulates the loop one clock at a time. Each oscillator is a phase integrator
that advances at f0·(1 + i/I_osc), where i is its share of the signal, offset and DAC currents. In
each half clock every current is a constant plus one decaying exponential (the sum-node pole), so
each wrap time is solved in closed form with four Newton steps. At a wrap the phase is reset to zero
and then held for the dead time t_dead, so the control current's charge in that window is lost,
as in the relaxation oscillator. The loop works as follows:

* The toggles are sampled on CLK rising and DOUT is their XOR.
* While CLK is high the DAC takes I_D from sump when DOUT XOR CHOPR is 1 and from sumn otherwise.
  While CLK is low each side loses I_D/2.
* The input signal and the input-referred white noise pass through both choppers and reach the
  oscillators unchanged. The pair's pre-chop offset is chopped once, so it reaches the oscillators as
  a 32 kHz square wave.
* The signal, offset and DAC currents pass the sum-node pole (tau) before the output chopper.
* The choppers and CHOPR switch on CLK rising edges (the design), or optionally on CLK falling edges
  (the original plan).

The x axis of every figure below is the free-running frequency at I_osc with the dead time included.
The model raises its integrator rate by 1/(1 - f0·t_dead) so that this frequency does not move when
t_dead changes.

.. list-table:: Model parameters (``Loop`` defaults)
   :header-rows: 1

   * - Parameter
     - Default
     - Note
   * - fs
     - 512 kHz
     - CLK
   * - f0_ratio
     - 0.40
     - f0/fs at I_osc
   * - g
     - 0.73
     - I_D/I_osc, so I_D = 160 nA at I_osc = 0.22 uA
   * - gm
     - I_D/(2·20 mV)
     - set by g, so gm·FS = I_D/2
   * - t_dead
     - 20 ns
     - comparator and reset
   * - tau
     - 100 ns
     - sum-node pole
   * - offset
     - 2 mV
     - input-referred, before chopping
   * - mismatch
     - 0.2 %
     - (f0P - f0N)/f0
   * - noise_density
     - 126 nV/sqrt(Hz)
     - 4 uVrms in 1 Hz to 1 kHz, one sample a clock, seeded
   * - chop_clocks
     - 16
     - 32 kHz

``tests/test_quantizer.py`` runs the same loop in fine time steps (about 3 ns, with each wrap
interpolated) and requires bit-exact DOUT over 240 clocks in three settings, including chop at CLK
fall, 100 ns dead time, 1 % mismatch and a 300 ns pole. One loop of 2^16 clocks takes about 16 s.
The study runs up to 400 loops side by side in one array, which takes about 55 s for 2^16 clocks.

Density
~~~~~~~

With the RZ DAC the density must be (1 + vin/FS)/2 when gm·FS = I_D/2. The study checks this at
the chosen placement over 8192 clocks.

.. list-table:: Density error at f0/fs = 0.1575, g = 1.0
   :header-rows: 1

   * - Case
     - -15 mV
     - -10 mV
     - 0
     - +10 mV
     - +15 mV
   * - No pole, no dead time, no offset or mismatch
     - 0.0001
     - 0.0000
     - 0.0002
     - 0.0000
     - 0.0001
   * - tau 100 ns, t_dead 20 ns
     - 0.0054
     - 0.0034
     - 0.0000
     - 0.0037
     - 0.0055
   * - and 2 mV offset, 0.2 % mismatch
     - 0.0073
     - 0.0056
     - 0.0020
     - 0.0016
     - 0.0034

The ideal loop meets the mapping to within 0.0002, so gm·FS = I_D/2 gives the intended density. The
pole and the 20 ns dead time together lower the gain by about 1.5 %. We expect most of that from the
pole, which loses charge at every chop edge because the chopped signal current at the sum node takes
about 2·tau to reverse. That is 1.3 % of the 7.8 us between chop edges. The offset and mismatch then
shift the density by 0.002 at every input, which is (Δf0/f0)/g for 0.2 % mismatch at g = 1.

The input range depends on the placement. In the ideal loop at the plan's f0/fs = 0.40 and g = 0.73,
the loop loses lock at negative inputs. The density error is 0.047 at -12.5 mV, 0.18 at -15 mV and
0.30 at -17.5 mV, while every positive input up to +20 mV is correct. At the chosen placement the
loop holds from -20 to +17.5 mV, and the error at +20 mV (full scale) is 0.077. We have not worked out why the two signs differ. The
specification's density rows at ±10 mV are not affected, but the datasheet must state the usable
range once the placement is final.

The transistor loop
-------------------

The first transistor loop lands on this placement. With the pair's gm of 5.05 uS the DAC units are
106 nA (I_D = 212 nA), the oscillators run at about 0.2 uA each, so g is about 1.0, and
``signoff sim signoff/frontend.toml oscillator --corner tt`` gives f0 = 79.8 kHz, or 0.156 fs.

What sets C_T there is the phase step of one DAC pulse, k0 = I_D·(T/2)/(C_T·ΔV), where ΔV is the
trip depth (0.87 V at tt). It equals g·(f0/fs)/2. The sampled XOR is a triangle in the phase
difference, rising over the first cycle and falling over the second, and the loop is pulled back
only while the phase difference stays below 2 - d at a density d. A zero at density d adds
k0·(1 + vin/FS), so at +15 mV (d = 0.875) the step must stay well below 0.25/1.75, about 0.14. The
first cut with C_T = 1.22 pF had k0 = 0.18 and slipped at +15 mV. With C_T = 3.06 pF, k0 is about
0.07, and the loop bench locks at +15 mV. The same mechanism is a likely cause of the lost lock at
-15 mV in the ideal loop at f0/fs = 0.40 and g = 0.73 above (k0 = 0.146), but we have not checked
why only one sign is affected there.

Measurements
------------

``tools/measure.py`` holds the measurements, and ``tests/test_measure.py`` tests them against known
answers. ``sndr`` removes the mean, applies a periodic Hann window and takes the FFT. The tone is the
nearest bin ±2 bins. Every other bin from 1 Hz to 1 kHz counts as noise and distortion, and the
noise sum is scaled by the ratio of in-band bins to noise bins, so that it also covers the bins under
the tone. ``sfdr`` takes the tone over the largest spur. A spur is the power in five bins around any
in-band bin outside the tone's bins, which is what a tone at that bin would show. ``coherent_tone``
puts the test tone on the nearest odd bin (101.5625 Hz for 2^16 clocks). ``nonlinearity_pct`` gives
the largest departure from the least-squares line as a percentage of the line's span, and ``worst``
picks the lowest SNDR or the highest error. Every function raises ValueError on an empty, short,
non-numeric or NaN record, on bits that are not 0/1 or -1/+1, on a tone outside the band, and on
mismatched or too few points.

As a check on ``sndr``, an ideal first-order modulator with a fixed threshold, at -4 dBFS and 2^16
samples, gives 68.4 dB in 1 kHz. The textbook estimate with white quantization noise is 64.8 dB.

SQNR map
--------

``python3 -m model.study`` makes the figure and ``doc/quantizer_table.csv``. It takes 16 minutes on
two processes. Every point is a -4 dBFS tone at 101.5625 Hz over 2^16 clocks after 256 settling
clocks, with the model defaults above and the input noise off. The f0/fs grid runs from 0.05 to 1.05
in steps of 0.0025, five times finer within 0.02 of 1/3, 1/2 and 1. It also contains every p/q with
q up to 20, because the holes sit on those ratios and some are narrower than the step.

.. figure:: quantizer_map.png

   Top: SQNR against f0/fs for each g at 20 ns dead time. Bottom: the chosen g around the chosen
   placement, for four dead times, with the chop edge at CLK fall, and with the input noise on. The
   shaded bands are the crossings spread and the supply-independent spread of the chosen placement.

No point of the map reaches 63 dB. The highest SQNR on the whole map is 59.2 dB (g = 1.0, no dead
time, f0/fs = 0.3825). Deep holes sit at 1/4, 1/3, 1/2, 2/3 and 3/4 and around 1, and they widen as
g grows. Above about 0.8 only g = 0.3 stays near 50 dB, up to about 0.87. Shallower holes sit at
1/5, 2/5, 1/6 and the other p/q with small q. At exactly fs/2 and fs, where the architecture's
earlier ideal model gave 64 to 71 dB, this model gives 5 to 18 dB at fs/2 and under 10 dB at fs. We
have not reproduced those peaks and do not know the cause of the difference. At the plan's
f0/fs = 0.40 (2/5), g = 0.73 gives 36.0 dB.

Placement over the f0 spread
----------------------------

A nominal f0 moves with process, C_T and supply. For every grid point taken as the nominal, the table
gives the worst SQNR over each of these spreads:

.. list-table::
   :header-rows: 1

   * - Spread
     - f0 relative to nominal
     - Origin
   * - corners
     - 0.98 to 1.02
     - the plan's locked corners
   * - crossings
     - 0.81 to 1.25
     - C_T ±13 % with f0 ∝ 1/vdda at 1.62 and 1.98 V
   * - fixed_trip
     - 0.867 to 1.172
     - trip point a fixed drop below vdda: C_T ±13 % and ±2 % process
   * - schematic_corners
     - 0.81 to 1.30
     - the oscillator schematic at ss_cold and ff_hot (relaxation oscillator document, section
       Corner spread of f0)

The placement is chosen for the crossings spread at 20 ns dead time, which is close to the
oscillator schematic's 9 to 18 ns. The grid's best nominal for each g was then run again at 0.0005
steps across its spread, because the grid can step over a narrow hole.

.. list-table:: Best placement for the crossings spread, t_dead 20 ns, SQNR in dB
   :header-rows: 1

   * - g
     - Nominal f0/fs
     - At nominal
     - Corners
     - Crossings, grid
     - Crossings, 0.0005 steps
     - Fixed trip
     - Schematic corners
   * - 0.3
     - 0.0650
     - 42.4
     - 42.4
     - 33.0
     - 31.5
     - 33.7
     - 32.2
   * - 0.5
     - 0.1575
     - 49.7
     - 47.5
     - 36.1
     - 35.3
     - 36.1
     - 34.7
   * - 0.73
     - 0.0975
     - 49.3
     - 49.3
     - 39.4
     - 35.8
     - 39.4
     - 38.2
   * - **1.0**
     - **0.1575**
     - **54.7**
     - **51.8**
     - **43.2**
     - **40.4**
     - **43.2**
     - **40.0**

We place f0 at 0.1575·fs (80.6 kHz) with g = 1.0. Its worst point over the crossings spread is
40.4 dB at f0/fs = 0.1671, in the hole at 1/6. Each spread has its own best nominal. For g = 1.0 the
best for the supply-independent spread is the same 0.1575 (43.2 dB), and the best for the
schematic's corners is 0.0625 (42.5 dB). The ±2 % locked corners alone would allow 55.2 dB at 0.3775.
Among all 16 combinations of g and dead time, the best worst case over the crossings is 44.2 dB on
the grid (g = 1.0, t_dead 100 ns). g = 1.0 is above the plan's 0.73. It can be reached with the same
I_D = 160 nA by lowering I_osc to 0.16 uA with more bleed at the sum nodes, or by raising I_D and gm
together.

With the input noise on (4 uVrms), the chosen placement gives 53.2 dB at nominal, 51.6 dB over the
±2 % corners and 42.7 dB over the crossings on the grid. The noise costs little because the
quantizer already sits 14 dB below the noise-only limit of 67 dB.

Dead time
~~~~~~~~~

.. list-table:: Dead time at f0/fs = 0.1575, g = 1.0, SQNR in dB (grid points)
   :header-rows: 1

   * - t_dead (ns)
     - At nominal
     - Corners
     - Crossings
   * - 0
     - 52.9
     - 51.9
     - 43.6
   * - 10
     - 54.6
     - 51.7
     - 43.5
   * - 20
     - 54.7
     - 51.8
     - 43.2
   * - 35
     - 53.7
     - 52.5
     - 41.1
   * - 50
     - 52.3
     - 51.6
     - 43.3
   * - 75
     - 53.0
     - 52.1
     - 41.9
   * - 100
     - 51.3
     - 51.1
     - 41.8
   * - 150
     - 49.2
     - 48.6
     - 37.2
   * - 200
     - 48.4
     - 47.3
     - 34.0

No dead time gives 63 dB, so this placement sets no dead-time limit against the pass line. Up to
100 ns the worst case stays within 2 dB of the zero-dead-time figure, and at 150 ns it drops by 3 to
6 dB. We therefore take 100 ns as the comparator's limit at this placement. This sweep is in the study's
printout only, and the CSV holds 0, 20, 50 and 100 ns. The oscillator schematic's 9 to 18 ns is well
inside the limit.

Chop edge timing
~~~~~~~~~~~~~~~~

When the choppers switch on CLK falling edges, the DAC's current from the high half is still
decaying through the pole when the output chopper swaps. That tail then reaches the wrong
oscillator. When they switch on CLK rising edges, the tail has died away during the low half.

.. list-table:: Chop edge at f0/fs = 0.1575, g = 1.0, t_dead 20 ns, tau 100 ns, SQNR in dB (grid)
   :header-rows: 1

   * - Chop edge
     - At nominal
     - Corners
     - Crossings
     - Fixed trip
   * - CLK rise (design)
     - 54.7
     - 51.8
     - 43.2
     - 43.2
   * - CLK fall (plan)
     - 47.2
     - 47.2
     - 32.8
     - 41.4

Over the whole map at g = 1.0, CLK fall is 0.3 dB worse at the median and 6 dB worse at the tenth
percentile. The chop edges therefore stay on CLK rising edges, which is how the retimer drives them.

Result
------

No placement of a free-running f0 passes the 63 dB pass line over its spread, and none passes at any
single point. The best worst case over the crossings is 40.4 dB, at f0/fs = 0.1575 with g = 1.0. With
input noise it gives 51.6 dB over the ±2 % locked corners, against the specification's model SNDR row
of at least 60 dB at the worst corner. With the oscillator schematic's own corner spread (-19 % and
+30 %) it gives 40.0 dB of SQNR on the grid. This is the first recorded attempt on that row, and the row stays unmet.

The limit is the quantizer itself, not noise, dead time or the pole. The threshold of the sampled
XOR moves by f0/fs each clock, and any spread wide enough to cover the corners takes f0 through
several rational ratios with deep idle-tone holes. A larger g raises the SQNR between the holes but
also widens the holes, so no g opens a clean band. The remedy is the one that the architecture names
in its Quantizer section. A common-mode phase lock would hold the oscillators' mean phase to CLK, so
f0 no longer moves with the corners. That lock has not been modelled here.

Files
-----

.. list-table::
   :header-rows: 1

   * - File
     - Made by
     - Contents
   * - ``doc/quantizer_map.png``
     - ``python3 -m model.study``
     - the figure above
   * - ``doc/quantizer_table.csv``
     - ``python3 -m model.study``
     - one row per map point: f0_ratio, g, t_dead_ns, chop_edge, input_noise, sndr_db, and the worst
       SQNR over each spread with that point as nominal (empty where the spread leaves 0.05 to 1.05;
       ``stuck`` marks a constant DOUT)
   * - printout of the study
     - ``python3 -m model.study``
     - every table above

The tests run with ``python3 -m pytest tests/test_measure.py tests/test_quantizer.py`` from the
project root, in about 17 s.

Phase lock to CLK
-----------------

The lock holds the mean phase c of the two oscillators, taken at CLK rising in cycles of the
oscillator with 0 at a wrap, at a fixed point of every clock. With f0 = fs the threshold 2c of the
sampled XOR then stays where it is, and the holes of the free-running map never appear. The
oscillators run at f0 = fs whatever their free-running frequency is, so g = I_D/I_osc takes over the
free-running spread (I_osc = fs·C_T·ΔV under the lock), and the study sweeps g instead of f0.

Lock model
~~~~~~~~~~

``model/phaselock.py`` adds the lock to the event model. ``simulate`` runs it when ``Loop.lock`` holds
a ``Lock``, and with ``trace=True`` it also returns c and vtune once a clock.

* Each oscillator has its own tri-state phase-frequency detector. CLK falling moves the state up by
  one and that oscillator's wrap moves it down by one, within -1 to +1. The pump sources I_cp while
  the state is +1 (UP) and sinks I_cp while it is -1 (DN). The detector remembers which edge came
  first, so it also sees frequency, and a loop that starts at 1.9·fs comes down to fs and not to
  2·fs.
* Both pumps and a constant sink of s·I_cp drive vtune. A pump mismatch ε makes UP I_cp·(1 + ε/2)
  and DN I_cp·(1 - ε/2) in both pumps.
* R in series with C1, and C2, load vtune. Over any piece with a constant pump current vtune is a
  ramp plus one exponential with tau_f = R·C1·C2/(C1 + C2).
* The lock sinks follow a square law, I_lock·(1 + Δv/V_k)² with V_k = 2·I_lock/gm = 0.39 V, so gm is
  2.3 uS at lock and changes with the lock current. Their current is common to both oscillators and
  sees no pole, because it enters at the mirror output drains.
* Every wrap of either oscillator changes the pump current, so each half clock is cut at the wraps
  of its loop. Within a piece the oscillator current is a polynomial in time plus exponentials (the
  sum-node pole, tau_f, and 2·tau_f for the square law), and each wrap time is found by five Newton
  steps on the closed-form phase.
* vtune noise is a white voltage at the sink gates, one seeded sample a half clock. ``divide = 2``
  puts the reference on every second CLK fall for a lock at fs/2.
* c is reported as time since the last wrap over T. The model turns each ramp's progress into that
  time at the locked rate, so the dead time counts as phase, as it does for the wrap times the
  detector compares.

With both oscillators at fs, an oscillator that is θ cycles into its ramp at CLK rising wraps
(θ - 1/2)·T ahead of CLK falling, and its pump gives that lead times -I_cp per clock. Both pumps
together give -I_cp·T·(2c - 1), which the sink balances when c = (1 - s)/2. The planned s = 0.32
therefore locks at c = 0.34. At the operating point the phase difference sits at the threshold 2c,
so N wraps at CLK rising and pulls UP for half a clock, while P wraps 0.18·T before CLK falling and
pulls DN for 0.18·T. A state at c + 0.5 is the same operating point with P and N exchanged, and the
loop settles there from some starts, so the study reports c modulo 0.5 (``lock_point``).

.. list-table:: Lock parameters (``Lock`` defaults, the planned values)
   :header-rows: 1

   * - Parameter
     - Default
     - Note
   * - i_cp
     - 30 nA
     - each pump
   * - sink
     - 0.32
     - constant sink over I_cp, sets c = (1 - sink)/2
   * - mismatch
     - 0
     - ε = (I_up - I_dn)/I_cp
   * - r, c1, c2
     - 1.5 Mohm, 10 pF, 1 pF
     - R in series with C1, and C2, from vtune to ground
   * - gm, i_lock
     - 2.3 uS, 0.45 uA
     - each lock sink at lock; ``law = "linear"`` keeps gm fixed
   * - vtune_noise
     - 0
     - V/sqrt(Hz) at the sink gates, white up to fs
   * - divide
     - 1
     - reference on every divide-th CLK fall
   * - step_clock, step_sink
     - 0, 0
     - a step of the sink ratio at one clock, for the step response

The loop runs with I_osc = 0.65 uA, f0 = fs at the nominal vtune, 20 ns dead time, 100 ns sum-node
pole, 0.2 % P/N mismatch and 2 mV offset, as in the free-running study.

``tests/test_phaselock.py`` checks the model. The same locked loop in fine time steps (400 a half
clock, with each wrap interpolated and the pump charge corrected at the wrap) gives the same DOUT
over 160 clocks and the same c within 1e-5 cycle, in two settings. With no pump current the model
gives the free-running model's DOUT bit for bit. With no sink the lock alone settles at c = 0.5
within 1e-3 and the whole loop within 0.01, with DOUT stuck. Sinks of 0.2, 0.32 and 0.5 put c within
0.01 of (1 - s)/2, ε = 0.2 moves c by 0.025 to 0.045, and the loop pulls in from free-running
frequencies of 0.75, 1.3 and 1.9·fs within 128 clocks. Garbled settings raise ValueError.

SQNR over g and c
~~~~~~~~~~~~~~~~~

``make study-lock`` runs the study and writes ``doc/quantizer_lock_table.csv`` and
``doc/quantizer_lock_map.png``. Both files are generated, so they are remade rather than edited. The
run took 15 minutes of wall time on three processes (about 40 CPU-minutes), on a machine shared with
other jobs. Every point is a -4 dBFS tone at 101.5625 Hz over 2^16 clocks after 512 settling clocks,
with the input noise off. g runs from 0.24 to 0.46 in steps of 0.02 and the lock point from 0.20 to
0.45 in steps of 0.005, set by the sink ratio. The model's own static c comes out 0.003 below the set
value at c = 0.34 (0.337), and 0 to 0.006 below it across the band that passes.

.. figure:: quantizer_lock_map.png

   Left: SQNR over the lock point and g at f0 = fs, with the 63 dB line in white and the design point
   as a cross. Right: g = 0.3 at f0 = fs and at f0 = fs/2. Made by ``make study-lock``.

.. list-table:: Worst SQNR over g = 0.24 to 0.46 at f0 = fs
   :header-rows: 1

   * - c set by the sink
     - 0.20
     - 0.225
     - 0.25
     - 0.27
     - 0.285
     - 0.29
     - 0.30
     - 0.34
     - 0.37
     - 0.40
     - 0.405
     - 0.41
   * - Worst SQNR (dB)
     - 51.2
     - 48.5
     - 49.9
     - 54.4
     - 60.4
     - 63.7
     - 65.4
     - 66.0
     - 65.7
     - 66.7
     - 42.6
     - 12.9

The placement holds. At c = 0.34 the SQNR is 66.0 to 68.6 dB over the whole g range (66.1 dB at
g = 0.3). Every g passes 63 dB for c from 0.29 to 0.40, or 0.290 to 0.395 in the model's own c, so
**the tolerance on the lock point is ±0.05** around 0.34. Within ±0.04 the worst case is 65.3 dB,
which leaves some margin for the scatter of a single tone and seed. The low edge is a dip at c = 0.2
to 0.27 (below). At the high edge the window 2 - 4c gets too narrow for the DAC's phase step, so
the loop slips, first at the largest g: g = 0.46 fails from c = 0.405, while g = 0.24 still passes
at 0.435.

Half rate
~~~~~~~~~

Locked at fs/2 (reference on every second CLK fall, g = 0.3) the mean phase alternates between c
and c + 0.5, and so does the threshold. No lock point reaches 63 dB. The best is 61.3 dB at c = 0.27,
and at c = 0.34 it gives 43.8 dB against 66.1 dB at fs. The architecture's Quantizer section quotes
63 dB at c = 0.25 ± 0.01 from a model with a slow ideal lock. This model, with the detector, pumps and
filter, does not find that point on its 0.01 grid. The lock at fs is therefore the one that the
design uses.

.. list-table:: SQNR at g = 0.3 (dB)
   :header-rows: 1

   * - c
     - 0.21
     - 0.25
     - 0.27
     - 0.29
     - 0.31
     - 0.34
     - 0.40
   * - f0 = fs/2
     - 60.9
     - 59.4
     - 61.3
     - 60.2
     - 51.8
     - 43.8
     - 36.1
   * - f0 = fs
     - 52.7
     - 51.5
     - 60.2
     - 68.1
     - 66.2
     - 66.1
     - 67.4

With noise
~~~~~~~~~~

With 4.3 uVrms of input noise over 1 Hz to 1 kHz (the budget's total, one seed), the SNDR at c = 0.34
is 62.5 to 64.4 dB over g, worst at g = 0.24. At c = 0.31 and 0.37 the worst cases are 62.8 and
62.6 dB. The specification's model row asks for 60 dB.

Lock point, ripple and jitter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the planned filter at the design point (g = 0.3, s = 0.32):

.. list-table::
   :header-rows: 1

   * - Input
     - Static c
     - Ripple of c, peak to peak
     - c rms
   * - -15 mV
     - 0.3333
     - 0.0108
     - 0.0027
   * - -10 mV
     - 0.3349
     - 0.0107
     - 0.0024
   * - 0
     - 0.3375
     - 0.0102
     - 0.0024
   * - +10 mV
     - 0.3394
     - 0.0101
     - 0.0024
   * - +15 mV
     - 0.3401
     - 0.0121
     - 0.0028
   * - -4 dBFS tone
     - 0.3370
     - 0.0180
     - 0.0031

These figures hold no noise at all. The ripple comes from the quantizer itself. P wraps while the
DAC is on, so its wrap time, and with it the pulse of its pump, moves with DOUT from clock to clock.
The static c also follows the input's density by 0.007 over ±15 mV, and with a tone that slow part
is in the peak-to-peak figure. Over g the tone's ripple runs from 0.0147 (g = 0.24) to 0.0261
(g = 0.46).

A pump mismatch moves c by 0.165·ε (ε = ±0.1 gives +0.017 and -0.016), and the SQNR stays between
66.0 and 66.9 dB for ε within ±0.2. The sink ratio moves c by half its own error. The tolerance of
±0.05 thus allows ε of about ±0.3 alone, or a sink ratio within ±0.1 of 0.32 alone, and the two
share it with the corners.

vtune noise at the sink gates gives c a jitter of 0.0026 cycle rms per uV/sqrt(Hz) with the lock
alone. The architecture's 0.002 cycle rms therefore asks for at most 0.76 uV/sqrt(Hz), white, at the
sink gates. R's own thermal noise (0.16 uV/sqrt(Hz) at 1.5 Mohm, if all of it reached the gates)
would give 0.0004 cycle. In the whole loop the SQNR did not move (65.6 to 66.8 dB) up to
3 uV/sqrt(Hz), where c has 0.008 cycle rms. We think this is because the jitter sits near the lock's
bandwidth of some tens of kHz, far below fs, so the threshold only wanders slowly inside the passing
band of c.

Filter
~~~~~~

.. list-table:: Filter variants at the design point
   :header-rows: 1

   * - Filter
     - SQNR (dB)
     - Ripple, tone
     - Ripple, 0 V
     - Overshoot
     - Pull-in (clocks)
   * - planned: C1 10 pF, R 1.5 Mohm, C2 1 pF
     - 66.0
     - 0.0180
     - 0.0102
     - 25 %
     - 24 to 56
   * - C2 2 pF
     - 65.3
     - 0.0172
     - 0.0082
     - 34 %
     - 30 to 41
   * - C2 3 pF
     - 65.9
     - 0.0162
     - 0.0073
     - 41 %
     - 34 to 60
   * - C1 20 pF, R 1.06 Mohm, C2 2 pF
     - 66.3
     - 0.0156
     - 0.0070
     - 25 %
     - 37 to 67
   * - C1 100 pF, R 0.5 Mohm, C2 10 pF (diagnostic only)
     - 66.0
     - 0.0123
     - 0.0038
     - 24 %
     - 134 to 246

Overshoot is the step response of c to a step of 0.02 in the lock point, with the quantizer off
(g = 0). Pull-in is the last clock at which c is 0.02 or more from its final value, from
free-running frequencies of 0.75, 0.81, 1.3 and 1.9·fs at the nominal vtune.

The planned filter sits right at the 0.01 ripple line at 0 V and just over it at ±15 mV. A larger C2
alone lowers the ripple but breaks the 30 % overshoot line (34 % at 2 pF). Doubling both capacitors
and lowering R to 1.06 Mohm keeps the damping (25 %) and brings the DC ripple to 0.0070, with pull-in
still under 70 clocks, at the cost of 11 pF more capacitance. We suggest that change if the ripple
line must hold with margin. No filter brings the tone's ripple under 0.01. Even the ten-times filter
leaves 0.0123, because most of it is the quantizer's own pattern and the slow density term, and
SQNR stays at 65.3 to 66.3 dB across all five filters. Which of the two ripple figures the phaselock
bench should hold to the line is open.

The dip near c = 0.25
~~~~~~~~~~~~~~~~~~~~~

.. list-table:: SQNR at g = 0.3 (dB) against dead time and sum-node pole
   :header-rows: 1

   * - tau, t_dead
     - c = 0.21
     - 0.23
     - 0.25
     - 0.27
     - 0.30
     - 0.34
   * - 100 ns, 0
     - 70.2
     - 69.4
     - 70.0
     - 70.4
     - 68.8
     - 69.4
   * - 100 ns, 10 ns
     - 58.0
     - 55.4
     - 57.5
     - 65.3
     - 67.9
     - 67.7
   * - 100 ns, 20 ns
     - 52.7
     - 49.5
     - 51.5
     - 60.2
     - 67.2
     - 66.1
   * - 100 ns, 50 ns
     - 46.1
     - 41.6
     - 42.9
     - 50.4
     - 63.6
     - 61.5
   * - 0, 0
     - 68.6
     - 68.3
     - 70.1
     - 69.5
     - 70.6
     - 69.5
   * - 0, 20 ns
     - 61.6
     - 50.4
     - 47.2
     - 49.8
     - 61.3
     - 68.4

The dip needs the dead time and not the pole. It deepens from 10 to 50 ns of dead time, vanishes at
zero, and stays without the pole. With the phase difference at its threshold 2c, P is 2c into its
ramp at CLK rising, so at c = 0.25 it wraps at CLK falling, which is where the DAC switches off. Its
dead time then begins either inside the DAC pulse or after it, so the phase P loses at the wrap
jumps with the sign of the phase difference's error, by about g/2·t_dead·fs (0.0015 cycle at
20 ns). That step sits exactly where the loop operates, and the loop falls into limit cycles. The
phase difference swings by about the DAC's phase step around its threshold, so the dip spans
c = 0.21 to 0.27. The pole softens the DAC edge and narrows the dip. Without it the dip reaches
c = 0.30. The design point at 0.34 keeps P's wraps about 0.18·T clear of CLK falling.

Not in the model
~~~~~~~~~~~~~~~~

The detector has no reset delay or dead zone, the two pumps are equal to each other (ε is the same
in both), and there is no charge injection, vtune leakage, sink mismatch or oscillator jitter. The
pull-in starts from the nominal vtune with the oscillators far off fs, not from vtune = 0 after a
supply ramp, because the square law is not valid with the sinks off. The phaselock bench covers
those on transistors.

Result
~~~~~~

The lock at f0 = fs with c = 0.34 and g about 0.3 is confirmed: 66.0 to 68.6 dB of SQNR over
g = 0.24 to 0.46, and 62.5 to 64.4 dB of SNDR with the 4.3 uVrms noise budget. The tolerance on c is
±0.05. The planned filter gives c = 0.3375 at 0 V (0.333 to 0.340 over ±15 mV), a ripple of 0.0102
at 0 V and 0.018 with a tone, 25 % overshoot and pull-in within 56 clocks. Locked at fs/2 no lock
point reaches 63 dB.

.. list-table::
   :header-rows: 1

   * - File
     - Made by
     - Contents
   * - ``doc/quantizer_lock_map.png``
     - ``make study-lock`` (generated)
     - the figure above
   * - ``doc/quantizer_lock_table.csv``
     - ``make study-lock`` (generated)
     - one row per map point: f0 (fs or fs/2), g, sink, c_set, c_lock (the model's static c),
       sqnr_db, ripple_pp and c_rms of c with the tone (``stuck`` marks a constant DOUT)
   * - printout of ``make study-lock``
     - ``make study-lock``
     - every table of this part

The lock tests run with ``python3 -m pytest tests/test_phaselock.py`` in about 30 s.
