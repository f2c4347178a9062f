Oscillator core layout
======================

The drawn core is ``oscillator_pair``: the two oscillators P and N of the quantizer and the ten
MIM units of their timing capacitors. ``layout/oscillator_pair.py`` draws it with gdstk from the
kit's layer numbers and rules and writes ``build/layout/oscillator_pair.gds``. Its devices are
exactly those of the schematics ``circuits/oscillator.spice`` and ``circuits/oscillator_pair.spice``.

.. image:: oscillator_pair_layout.png

Floorplan
---------

P sits on the left and N on the right. N is the P cell mirrored about the vertical centre line,
so the comparators, pulse stages, reset switches and delay inverters of the two sides are mirror
images. The capacitor array sits between them.

Each oscillator cell holds three device rows, each with its own met2 channel above it:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - bottom (NMOS)
     - vbn decoupling gate (W=20, L=20), one sink stack (two W=0.55, L=16 in series)
   * - middle (PMOS, in one n-well)
     - trip device (eight fingers of W=16, L=2), cascode, latch pull-up, pulse-stage and delay PMOS,
       reset switch (W=8, L=0.15)
   * - top (NMOS)
     - second sink stack, clear device, pulse-stage and delay NMOS

Every gate, source and drain rises on met1 to its net's met2 track in the channel above the row.
Nets shared by rows, and the ports, are strapped on met3 at the side that faces the array. A tap
runs under every row, and a second one above the trip device and the decoupling gate keeps every
diffusion within the 15 um latch-up distance. The only substrate tap net is vss.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Label
   * - ctrlp, ctrln
     - met3, on the strap from the cell's ctrl track to its bus
   * - pulsep, pulsen
     - met3, on the cell's pulse strap
   * - vbn, vss
     - met2, on the line that joins the two cells' straps under the array
   * - vdda
     - met3, on the bottom-plate sheet

Capacitor array
---------------

The array is 15 by 3 units of cap_mim_m3_1, 8.57 um by 8.57 um (147 fF each). All bottom
plates are one met3 sheet on vdda, as in the schematic. The outer ring (32 units) and three units
of the middle row are dummies, whose top plates are tied to the sheet through via3 beside the
unit. Magic extracts them as capacitors with both plates on vdda, and netgen drops them as
shorted devices.

The middle row holds the ten active units, from left to right at x = -6 to +6 unit pitches:

.. list-table::
   :header-rows: 1

   * - x
     - -6
     - -5
     - -4
     - -3
     - -2
     - -1
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - unit
     - N
     - D
     - P
     - P
     - N
     - P
     - D
     - N
     - P
     - N
     - N
     - D
     - P

Every P unit at x has an N unit at -x, and the P positions sum to zero (-4 - 3 - 1 + 2 + 6),
so both centroids lie on the array centre. With five units a side an exact common centroid in
one row needs the centre unit and one pair as dummies. A first-order gradient of the MIM density
or oxide thickness then shifts both capacitors alike.

Timing nets
-----------

Each P unit's top plate (met4) reaches up to the ctrlp bus in the gap above the middle row, and
each N unit's reaches down to the ctrln bus in the gap below it. The array, the two buses and the
stubs are symmetric under a half turn about the array centre, which exchanges P and N, so both
timing nets have the same length, the same stubs and the same neighbours. A vdda shield (met4,
tied to the sheet) lies between each bus and every middle-row unit that is not its own. It cut the
extracted ctrlp to ctrln capacitance from 8.5 fF to 1.6 fF. The two cells sit so that their ctrl
tracks are at the array's centre height, and each ctrl strap climbs or drops the same distance to
its bus.

What is matched and why
-----------------------

The P/N frequency difference at the same control current reaches DOUT as an offset (see the
Matching section of the relaxation oscillator document). The timing capacitors, the trip devices
and the sinks set it, so the capacitors are interleaved in common centroid and the comparators
are mirror images with identical wiring. The extracted wiring capacitance of ctrlp and ctrln to
vdda is 106.8 fF and 106.9 fF. The dummy ring gives every active unit the same surroundings on
the outer sides.

Area
----

The core is 291.6 um wide and 63.3 um high, 18,454 um^2 (figure ``oscillator_pair.area_um2``).
Each oscillator cell is 67.5 um by 62.8 um, and the array with its sheet margin is 153.5 um by
36.2 um.

Commands
--------

.. code-block:: sh

   make layout                                         # build/layout/oscillator_pair.gds
   signoff run signoff/oscillator_pair.toml            # DRC, LVS, extraction, pair_linearity, fault
   signoff extract signoff/oscillator_pair.toml oscillator_pair
   signoff sim signoff/oscillator_pair.toml oscillator --corner tt
   $PYTHON_EXE layout/render.py                        # this page's picture

The front end's models configuration simulates the same extracted core, through its
``[[cell]]`` entry for oscillator_pair.

Testbench
---------

``benches/pair.sp`` feeds ctrlp and ctrln from bench currents of 0.30 to 1.10 uA in 11 steps,
each through a wide-swing cascoded mirror of the gm_stage's devices (nfet_01v8_lvt, L=16 mirror,
L=1 cascode). vbn comes from four vbn unit devices fed 500 nA, and each pulse clocks a
sky130_fd_sc_hd__dfxbp_1 with D tied to Q_N. Each window settles for 1.5 periods and then times
three periods where ctrl falls through vdda - 0.45 V, and an ammeter between each cascode and its
ctrl pin gives the current. ``benches/pair_post.py`` uses the oscillator bench's own post
(best-line nonlinearity of f against I, worst of P and N, and both frequencies interpolated to
0.65 uA) and prints ``nonlinearity_pct``, ``f0_ratio`` and ``fp_minus_fn_pct``.

Results
-------

DRC, LVS, the bench figures and the fault are from ``signoff run signoff/oscillator_pair.toml -j 3``
after ``make layout``, which ended in SIGNOFF PASS. The kit's KLayout deck and Magic's full rules
find no error, and netgen matches the extracted core to the schematic. The CPU column is the user
time of ``signoff sim signoff/oscillator_pair.toml oscillator --corner CORNER -j 1``, which gave
the same figures.

.. list-table:: Extracted core, one run per corner
   :header-rows: 1

   * - Corner
     - Nonlinearity (%)
     - fP - fN at 0.65 uA (% of f0)
     - f0/fs at 0.65 uA
     - CPU (s)
   * - tt
     - 0.88
     - 0.016
     - 0.896
     - 78
   * - ss_cold
     - 0.87
     - 0.014
     - 0.773
     - 62
   * - ff_hot
     - 0.98
     - 0.015
     - 1.069
     - 94

The table is from the layout before the fire inverter grew to W=1, L=1 (relaxation oscillator
document, Matching). With it, ``signoff run signoff/oscillator_pair.toml -j 2`` on commit
9328df0 (2026-12-22) passed DRC, LVS, extraction and both spec items, and gave the area above.
In that run the planted fault's ``make layout`` found no gdstk under ``python3``, and with the
venv first on PATH ``--only faults`` then passed (LVS caught it). The per-corner figures of that
run were not kept.

The specification limit of pair_linearity is 2 %. The extracted core runs about 11 % slower than
the schematic at the same current (f0/fs at tt is 1.016 on the schematic), because each timing net
carries about 107 fF of wiring to vdda and 10 fF to the trip device's drain. The phase lock must
therefore supply about 0.72 uA a side at tt and about 0.84 uA at ss_cold to hold f0 = fs. The loop
has not been run on the extracted core yet.

The planted fault ``tests/faults/layout_unit_on_wrong_bus.patch`` draws the P unit at x = -1 as an
N unit. In the same run LVS caught it: the merged MIM area of xp is 293.78 um^2 in the layout
against 367.22 um^2 in the schematic, and that of xn is 440.67 um^2.
