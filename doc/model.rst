Real-number model of the loop
=============================

The real-number model is the view of the whole loop that is fast enough for SNDR. It is written
in SystemVerilog, one block a file in ``model/sv/``, and runs in Verilator (``--binary
--timing``) or in Icarus, which gives the same bits about a hundred times slower. Its
parameters come from short transistor runs of each block at the corner it models (``Block runs
for the real-number model``), so a change in a circuit reaches the model through the next
bench run. Nothing is kept between runs: each run measures its blocks, writes ``params.txt`` in
its own folder and compiles the model there.

The Python event models (``model/quantizer.py`` and ``model/phaselock.py``) stay as the fast
reference for studies. The chopper schedule both of them need is in ``model/chopping.py``, and
``quantizer`` calls ``phaselock`` for a locked loop, never the other way.

How the model keeps time
------------------------

Each half clock is cut into a fixed number of intervals (16 by default), after a first interval
that ends where the DAC switches, ``dac_rise_delay`` after CLK rising and ``dac_fall_delay``
after CLK falling (``rnm_timebase.sv``). Every block holds its inputs over an interval and is
solved there in closed form, and all states move together at the interval's end. A wrap inside
an interval is placed by a bracketed Newton search on the closed-form ramp progress, so its
time is exact to the search's tolerance, not to the interval. A pump pulse that starts at a
wrap is placed exactly in the filter too.

Blocks and their equations
--------------------------

Currents are the currents drawn from the oscillators' timing nodes, positive in the direction
that ramps them.

.. list-table::
   :header-rows: 1

   * - Block (file)
     - Equation
     - Parameters
   * - Gm stage (``rnm_gm_stage.sv``)
     - I_P = gm_ip(vin), I_N = gm_in(vin), linear between table points, with the table of the
       present chopper state
     - gm_vin, gm_ip_c0 ... gm_in_c1
   * - choppers (``rnm_chopper.sv``)
     - CHOP retimed to CLK rising picks the c0 or c1 tables and the DAC's chop XOR
     - chop_clocks
   * - DAC (``rnm_dac.sv``)
     - in the data half, steer = DOUT xor CHOPR adds dac_hi (steer 1) or dac_lo (steer 0) to
       both currents; in the zero half nothing is added, since the tables hold the zero state
     - dac_hi_*, dac_lo_*, dac_rise_delay, dac_fall_delay
   * - sum node (``rnm_sum_node.sv``)
     - each current follows its target as I(s) = target + (I0 - target) exp(-s / sum_tau)
     - sum_tau
   * - lock sinks (``rnm_lock_sinks.sv``)
     - I_lock = lock_i(vtune), added to both sides, linear in s over the interval
     - lock_vtune, lock_ip, lock_in
   * - oscillators (``rnm_oscillator.sv``)
     - the ramp advances at rate(I) = 1 / (1/f(I) - osc_dead) cycles a second, with f(I) from
       each oscillator's own table; a wrap at phase 1 resets it to 0, and the ramp restarts
       osc_dead later. The tables carry the drawn pair's own P/N difference
     - osc_i, osc_fp, osc_fn, osc_dead
   * - toggles, sampling flops, XOR (``rnm_toggle.sv``, ``rnm_sampler.sv``)
     - each wrap flips its toggle; CLK rising samples both; DOUT is their XOR
     -
   * - phase detectors (``rnm_phase_detector.sv``)
     - UP set by CLK falling, DN by the oscillator's wrap; once both are set, both stay on for
       pfd_reset and then clear
     - pfd_reset
   * - pumps and offset (``rnm_charge_pump.sv``)
     - I_vtune = sum of pump_up (UP on) - pump_dn (DN on) - pump_offset
     - pump_up_p, pump_dn_p, pump_up_n, pump_dn_n, pump_offset
   * - loop filter (``rnm_loop_filter.sv``)
     - R in series with C1, C2 to ground; the state is the total charge C1 v1 + C2 v2 and the
       voltage across R, which relaxes with R C1 C2 / (C1 + C2)
     - filter_r, filter_c1, filter_c2, vtune_start
   * - noise (``rnm_noise.sv``)
     - seeded white input noise, once a clock, sized from noise_input over fs/2; optional
       noise at the lock sinks' gates
     - noise_input, noise_vtune

``model/rnm.py`` reads and checks a parameter file (a missing, unknown, non-numeric or
mis-sized entry stops it with one line naming the file), writes the model's configuration,
builds and runs the model, and returns DOUT. The simulator's log stays in the run's folder.

Benches
-------

The model bench (``benches/model_bench.py``) runs the block runs at its corner, then the model
over 512 settling and 2^17 counted clocks with a -4 dBFS coherent tone at 97.66 Hz and the
corner's input noise, and prints ``sndr_db`` and ``sfdr_db`` (``tools/measure.py``) for the rows
``model_sndr`` and ``model_sfdr``. The block runs take about 4 minutes a corner and the model
about 30 s, 18 s of it compiling.

The loop bench (``benches/loop_bench.py``) runs the transistor loop deck through the corner's
header and netlist as before, with the extracted core, and prints every figure it printed as a
deck. At tt it then runs the block runs and the model at the same DC input over the same 136
settling and 256 counted clocks and prints ``model_density`` and ``density_gap``. The model runs
without its input noise there, because the transistor transient has none. ``density_gap`` is
1 when the transistor run was voided by its lock or toggle check, so a slipping loop at 0.5
never agrees with a model at 0.5. The block runs and the model add about 4 minutes to each tt
loop run.

Results
-------

Model bench, ``signoff sim`` at each corner on the circuits of commit eb1bb0b with the model of
commit 1bf95f2 (the machine shared with eight other simulations):

.. list-table::
   :header-rows: 1

   * - Corner
     - sndr_db (min 60)
     - sfdr_db (stretch, min 70)
     - block runs (s)
   * - tt
     - 63.28
     - 70.10
     - 220
   * - ss_cold
     - 61.43
     - 67.37
     - 184
   * - ff_hot
     - 62.52
     - 68.90
     - 241

With the planted fault ``tests/faults/dac_single_strings.patch`` (each DAC unit drawn with one
string of nine unit devices, so the full scale falls to about 10 mV) the -4 dBFS tone overloads
the loop and tt reads 8.8 dB.

Agreement with the transistors
------------------------------

CI ends each transistor loop run at 15 minutes (``doc/simulation.rst``), so ``density_gap``
is not printed there and ``model_agreement`` stays open. The figures below put the model, run
from the tt block runs above without noise over the same 136 settling and 256 counted clocks,
beside the full-length transistor loop runs of commit eb1bb0b (the loop deck with ``rusage all``
added, through a scratch configuration that includes ``signoff/frontend.toml``, one thread
each), read again with the readout of commit 5422b7f (``doc/loop.rst``, Full-length runs).

.. list-table::
   :header-rows: 1

   * - vin
     - transistors
     - model
     - gap (max 0.02)
   * - -15 mV
     - 0.1172
     - 0.1250
     - 0.0078
   * - -10 mV
     - 0.2695
     - 0.2461
     - 0.0234
   * - 0 mV
     - 0.4883
     - 0.5078
     - 0.0195
   * - +10 mV
     - 0.7305
     - 0.7500
     - 0.0195
   * - +15 mV
     - 0.8555
     - 0.8750
     - 0.0195

Four of the five inputs agree within 0.02 and -10 mV misses by 0.0034. Over 256 clocks each
density carries its own quantization error of up to (2 - 4c + g) / (g 256), about 0.012 at
c = 0.34 and g = 0.3, because the phase difference spans the locked window plus one DAC step.
Two such errors can differ by about 0.024 even when both loops are right, so this row holds
the model to within one such error of the transistors. The model also sits at c = 0.37 where
the transistors lock at c = 0.33: its pumps are the static currents of the block run, and the
switches' charge injection, which moves the locked c by about 0.04 against the static balance
(review finding 27), is not in the model.

Checks of the model
-------------------

``tests/test_rnm.py`` runs the model on known signals. Against the event model converted to a
parameter file, a -4 dBFS tone over 2^16 clocks gives the same SNDR (60.76 dB in both), and the
first 150 bits from a zero start with no input are the same. Icarus and Verilator give the
same bits over 120 clocks. The lock
settles at the c that the pump currents imply within 0.01. A slow ramp across +-19.5 mV lies on a
straight line within the quantization error above, with a gain within 2 % and a mid-scale
density within 0.01. The test that holds each 256-clock stretch to the ideal density within one
count of 256 fails (3.1 counts), because that bound leaves out the same quantization error, and
it stays in as a listed miss. Broken parameter files fail with one line.

Records
-------

These runs are too long for CI. Both use the parameter files of the model bench runs above (the
three corners' ``params.txt`` copied out of their run folders) and the model of commit 85da1d9.

SNDR against amplitude (``make model-amplitude``, here ``python -m model.records amplitude`` on
those files), 2^17 clocks a point, coherent tone at 97.66 Hz, each corner's input noise:

.. list-table::
   :header-rows: 1

   * - Tone (dBFS)
     - tt SNDR, SFDR (dB)
     - ss_cold
     - ff_hot
   * - -60
     - 9.3, 20.6
     - 10.3, 21.7
     - 7.5, 19.1
   * - -48
     - 21.1, 34.0
     - 21.9, 33.7
     - 13.6, 23.4
   * - -42
     - 18.7, 28.1
     - 27.8, 39.7
     - 14.2, 21.8
   * - -36
     - 20.7, 27.1
     - 21.2, 29.6
     - 22.5, 32.3
   * - -30
     - 31.2, 40.0
     - 32.1, 42.1
     - 30.6, 41.2
   * - -24
     - 40.6, 52.7
     - 40.3, 49.4
     - 39.3, 50.3
   * - -18
     - 48.2, 59.9
     - 48.9, 59.6
     - 47.0, 58.5
   * - -12
     - 55.4, 67.7
     - 55.8, 67.8
     - 54.4, 66.1
   * - -6
     - 60.5, 71.5
     - 61.1, 68.8
     - 60.2, 71.1
   * - -4
     - 63.3, 70.1
     - 61.4, 67.4
     - 62.5, 68.9
   * - -2
     - 62.4, 66.9
     - 60.5, 63.0
     - 62.5, 65.6
   * - 0
     - 59.5, 62.9
     - 23.7, 27.7
     - 61.2, 62.6

Above about -24 dBFS the SNDR follows the tone's level, as a modulator limited by its own
quantization noise does. Between -48 and -36 dBFS it falls up to 10 dB under that line at every
corner, where the first-order loop's idle tones land in the band. ss_cold overloads at 0 dBFS,
because its gain is high (below).

DC sweep (``make model-dc``, here ``python -m model.records dc``): -20 to +20 mV in 0.1 mV
steps, 2048 counted clocks at each input after 128 clocks that are not counted, all in one
model run a corner, density fitted with a straight line.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain against ideal
     - Density at 0 V
     - Worst residual from the line
     - Runs of 3 or more inputs with one density
   * - tt
     - 0.988
     - 0.505
     - 0.0010 (at -19.9 mV)
     - none
   * - ss_cold
     - 1.042
     - 0.507
     - 0.148 (at +19.2 mV)
     - density 0 from -19.4 to -19.2 mV and 1 from +18.7 to +19.1 mV
   * - ff_hot
     - 0.903
     - 0.504
     - 0.0009 (at +19.8 mV)
     - none

At tt and ff_hot there is no stuck code: the density moves at every 0.1 mV step across the
whole range, within 0.001 of a straight line. At ss_cold the loop's gain is 4 % high in the
model (12 % in the transistor runs at +-10 mV), so the input reaches the loop's own full scale
at about 19.2 mV and the density sits at 0 or 1 beyond it. The open item ``full_scale_ss_cold``
holds this.
