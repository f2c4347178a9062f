Loop bench
==========

``benches/loop.sp`` runs the whole front end on transistors, as ``circuits/frontend.spice``
instantiates it, from a 10 us supply ramp with no operating point (``uic``). The supply feeds vdda
and vddd through 10 ohm each, ibias comes from a 500 nA source on the same supply, and the input is
a floating DC source {vin} behind 10 kohm a side. CLK (512 kHz) and CHOP (32 kHz, toggling on CLK
falling edges every 8 clocks) come through kit buffers with 5 ns input edges. A capture flop loads
DOUT, and kit inverters load the two toggles as the test-mode counter will.

After 64 settling clocks the bench counts 256 clocks. It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - density
     - mean of v(dout) over mean of v(vddd) across the 256 clocks
   * - locked
     - 1 when both toggles make more than 10 edges and their edge counts differ by at most 2
   * - fp_khz, fn_khz
     - each oscillator's frequency over the 256 clocks, from its toggle edges
   * - density_error
     - abs(density - (1 + vin/20 mV)/2), or 1 when the loop is not locked
   * - power_uw
     - mean supply current, ibias included, times vdd
   * - halfgap
     - density difference between the two halves of the window (for reading only)

A slipping loop reads close to 0.5 at every input, so a density check alone would pass at 0 mV.
That is why the lock test counts cycles rather than comparing halves.

Simulation settings
-------------------

The run uses ``method=gear reltol=1e-4 chgtol=1e-16`` and KLU, with a 20 ns step and a 100 ns
maximum step. The reason is in the note on the toggle flops in ``doc/failures.rst``. One run takes
about 12 minutes on one core. The power figure was checked once against a finer step. Over 100 to
160 us at tt and 0 mV it was 4.86697 uW with the bench's 100 ns maximum step and 4.86684 uW with a
5 ns maximum step.

Results
-------

From ``.ci/run`` on a clean clone, 2026-12-21 (schematic):

.. list-table::
   :header-rows: 1

   * - Corner, vin
     - Density
     - Error
     - fP, fN (kHz)
     - Power (uW)
   * - tt, -15 mV
     - 0.12502
     - 0.00002
     - 76, 76
     - 4.87
   * - tt, -10 mV
     - 0.25001
     - 0.00001
     - 76, 76
     - 4.87
   * - tt, 0
     - 0.50097
     - 0.00097
     - 78, 76
     - 4.87
   * - tt, +10 mV
     - 0.74721
     - 0.00279
     - 76, 76
     - 4.87
   * - tt, +15 mV
     - 0.87496
     - 0.00004
     - 76, 76
     - 4.87
   * - ss_cold, -10 mV
     - 0.25089
     - 0.00089
     - 50, 48
     - 4.07
   * - ss_cold, +10 mV
     - 0.74604
     - 0.00396
     - 50, 50
     - 4.08
   * - ff_hot, -10 mV
     - 0.43111
     - 1 (slips)
     - 118, 130
     - 5.92
   * - ff_hot, +10 mV
     - 0.68743
     - 0.06257
     - 118, 118
     - 5.92

The ff_hot misses are open (``signoff/pending``).
