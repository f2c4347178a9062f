Loop bench
==========

``benches/loop.sp`` runs the whole front end on transistors, as ``circuits/frontend.spice``
instantiates it, from a 10 us supply ramp with no operating point (``uic``). The supply feeds vdda
and vddd through 10 ohm each, ibias comes from a 500 nA source on the same supply, and the input is
a floating DC source {vin} behind 10 kohm a side. CLK (512 kHz) and CHOP (32 kHz, toggling on CLK
falling edges every 8 clocks) come straight from sources with 5 ns edges, and the retimer buffers
them. A capture flop loads DOUT, and kit inverters load the two toggles as the test-mode counter
will.

The phase lock pulls in from the ramp while the first clocks run. Clocks 0 to ``settle`` - 1
(96) settle, and the next 256 are counted. The deck writes the waveforms it needs, and
``loop_post.py`` reads them and prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - density
     - DOUT sampled at each CLK falling edge of the 256 counted clocks, averaged
   * - pulses_p, pulses_n
     - each oscillator's reset pulses in the counted window
   * - toggles_agree
     - 1 when every toggle edge lies within 5 ns before or 20 ns after one pulse of its own
       oscillator and every pulse has exactly one, over the counted window
   * - phase_locked
     - 1 when the mean phase at CLK rising stays within 0.04 cycle of its mean over the
       counted clocks, for the 32 clocks before them and through them
   * - c_mean, c_spread, c_before
     - that mean, and the largest distance from it during and before the count
   * - fp_khz, fn_khz
     - pulses over the counted time
   * - density_error
     - abs(density - (1 + vin/20 mV)/2), or 1 when the toggles disagree with the pulses, the
       mean phase has not settled, or the two oscillators' pulse counts differ by more than 2
   * - power_uw
     - mean supply current, ibias included, times vdd, over the counted clocks (printed by the
       deck itself)

A slipping loop reads close to 0.5 at every input, so a density check alone would pass at 0 mV.
A false toggle in a kit flop moves the loop by a whole oscillator cycle without any pulse, so the
bench trusts no count across one. Both are why the figure is voided rather than reported.

Simulation settings
-------------------

The deck runs with ``method=gear reltol=1e-4 chgtol=1e-15`` and KLU, a 20 ns step and a 100 ns
maximum step. ``doc/simulation.rst`` gives the reason and the search that chose it.
