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
spread of f0.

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
     - every table in this document

The tests run with ``python3 -m pytest tests/test_measure.py tests/test_quantizer.py`` from the
project root, in about 17 s.
