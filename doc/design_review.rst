Design review
=============

The plan was reviewed before design work by readers who had only the
specification and the plan, and who worked concrete cases through it by hand.
A second review of the plan added four cases. Every finding is listed here with
its fix and the test or run that covers it. A run that is not built yet is
named as later work and stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A free-running sampled-XOR quantizer gives 45 to 58 dB SNDR away from
       exactly fs/2 and fs, and f0 moves by -19 % to +25 % at the crossings.
     - blocker
     - The quantizer study comes first, with comparator dead time and chop
       timing in the event model. f0 is placed for the best worst case. The
       common-mode phase lock to CLK is the remedy where no placement passes.
     - ``make study`` (``doc/quantizer.rst``); ``model_sndr`` once the model
       exists (pending).
   * - The Gm stack does not fit at ss_cold when the vcm replica runs at the
       pair's current density.
     - blocker
     - pfet_01v8_lvt only, wells on the sources, tail VDSsat at most 0.1 V.
       The replica runs at about 1/4 of the pair's density, not 1/8: at 1/8
       the pair kept only 23 mV of margin at ff_hot against its 50 mV line,
       while at 1/4 the tail still has 0.24 V at ss_cold.
     - ``headroom`` bench at tt, ss_cold and ff_hot (``doc/headroom.rst``);
       ``loop_density`` at ss_cold.
   * - Unchopped mirrors alone break the 6 uVrms noise row.
     - blocker
     - The output chopper sits at the mirror drains under the cascodes, so the
       mirrors, bleed and DAC are chopped.
     - ``input_noise`` at every corner, with each group's thermal and 1/f
       share.
   * - Mirror and DAC offset sit inside the Gm offset row.
     - blocker
     - The same move. The DAC polarity is data XOR chop.
     - ``gm_offset``, 10 samples.
   * - DAC noise is counted nowhere.
     - major
     - DAC inside the chopper, sinks of 120 um^2 or more, DAC lines in the
       noise bench.
     - ``input_noise`` (group ``dac``).
   * - The crossings move f0 into the quantizer's holes.
     - major
     - The comparator trips at a fixed drop below vdda, which removes the
       supply part of the spread. The study covers the rest.
     - ``make study``; the ``oscillator`` bench prints f0/fs at each corner.
   * - P/N mismatch of the drawn core moves the density.
     - major
     - A 0.2 % budget line and mirror-symmetric timing nets.
     - The ``oscillator`` bench prints fP - fN; on the extracted core once it
       is drawn (pending).
   * - COUNT cannot resolve 3 % of gain with rising edges and RZ on.
     - minor
     - Count both toggle edges and bypass RZ in test mode. The retimer already
       bypasses RZ when TESTEN is high.
     - ``testmode_gain`` (stretch, pending).
   * - Beyond full scale the loop slips and folds back toward mid-scale.
     - minor
     - The datasheet states it.
     - A recorded loop run at +-30 mV (later work, pending).
   * - The pair's pre-chop offset eats full scale.
     - minor
     - At least 100 um^2 a pair device.
     - The ``offset`` bench prints the offset before chopping.
   * - The toggle flop needs a sharp clock.
     - minor
     - The pulse stage is not starved.
     - The ``oscillator`` bench prints the pulse transition time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - CHOP toggles on CLK falling edges, as the DAC pulse ends. The DAC
       current still decays through the sum-node pole, and on every eighth
       clock the output chopper sends that tail to the wrong oscillator.
     - major
     - Fixed. The retimer retimes CHOP to CLK rising edges (a kit flop), so
       the chopper swaps at the end of the zero half, when the balanced RZ
       current leaves no differential tail. The event model carries the
       sum-node pole and both chop timings.
     - ``make study``: at the chosen placement CLK fall gives 47.2 dB and
       CLK rise 54.7 dB. The real-number model must carry the pole too
       (pending).
   * - The free-running quantizer cannot reach 60 dB, and the phase lock that
       would fix it is deferred.
     - blocker
     - Open. The study confirms that no free-running placement reaches
       63 dB (best 59.2 dB at a single point, 51.8 dB over the locked
       corners at the chosen placement). The common-mode phase lock is not
       designed yet. It changes the bias, the ports and the drawn core, so it
       must land before the oscillator core is drawn.
     - ``phase_lock`` and ``frontend:spec:model_sndr`` in
       ``signoff/pending``.
   * - Charge lost from comparator trip to the end of reset adds noise that an
       ideal study leaves out.
     - major
     - Fixed in the study. The event model loses the control current's
       charge, DAC included, from each wrap for t_dead, and the overshoot past
       the wrap. At the chosen placement up to 100 ns costs at most 2 dB, so
       100 ns is the comparator's limit. The oscillator's reset is set by its
       own delay stage, not by the starved comparator.
     - ``make study`` (dead-time table); the ``oscillator`` bench prints
       ``dead_ns`` (12 ns at tt).
   * - COUNT has no defined start, hold or valid time, so a tester can read a
       stale or mixed count.
     - major
     - Not built yet. The rule is part of the test-mode item: each TESTEN
       rise starts one window after a stated settling count, COUNT then
       holds and is flagged valid, and TESTEN must be low between codes. The
       self-checking bench must run that sequence.
     - ``testmode`` in ``signoff/pending``.
