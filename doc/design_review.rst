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
       A replica below the pair's density held ss and ff but not the skewed
       crossings, so vcm now comes from a series replica of a tail unit, the
       pair's device at its density and an NMOS diode like the sum-node diode:
       the tail keeps 0.26 V at ss_cold and 0.27 V at sf_cold.
     - ``headroom`` bench at tt, ss_cold and ff_hot (``doc/headroom.rst``) and
       at the crossings (``doc/crossings.rst``); ``loop_density`` at ss_cold.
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

Review of the phase lock and of the first transistor cut
--------------------------------------------------------

The plan was revised to lock the oscillators' mean phase to CLK, and the revision and the
landed first cut were reviewed again. Figures below name the run that gave them; the README's
results table carries the sign-off figures.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A lock to either CLK edge puts the mean phase at 0 or 0.5, where DOUT sticks, and a
       delay chain of kit cells for the 0.34 lock point spreads too far over the corners.
     - blocker
     - One phase-frequency detector for each oscillator against CLK falling, in the retimer;
       a constant sink of 0.32 I_cp from the pump's own mirror in ``phase_lock`` moves the
       lock point to 0.34.
     - ``phaselock`` bench prints ``c_settled`` at every corner; ``lock_startup`` and
       ``lock_stability`` rows.
   * - The test-mode counter aliases at f0 = fs when it counts on CLK.
     - major
     - Not built yet: the counter counts togglep in its own domain with a synchronised gate.
     - ``testmode`` in ``signoff/pending``.
   * - Under the lock, g follows the free-running spread (about 0.24 to 0.46), which narrows
       the usable band of the lock point.
     - major
     - Nominal g about 0.3; the lock study sweeps g from 0.24 to 0.46 and finds c = 0.29 to
       0.40 at 63 dB or more at every g (``doc/quantizer.rst``).
     - ``make study-lock``.
   * - The test-mode pair and the pull-in strain CI.
     - major
     - The filter presets to 0.47 vdd from the supply ramp and slews about 3 mV a clock
       (16 pF), so the pull-in ends within 121 clocks at every corner (CI, ss_cold). The phaselock bench's
       limit is twice its measured wall time; the loop bench's is not (``signoff/pending``).
     - CI wall time in the README.
   * - Hold droop errs the test-mode gain by droop/g.
     - minor
     - In hold the DN and offset switches are pulled off by -vtune of gate drive and the
       offset sink is opened; 16 pF on the filter.
     - ``hold`` bench prints ``droop_pct`` at every corner (an estimate from the operating
       point's leakage).
   * - Kit toggle flops flip with no clock, and the loop bench counted the flips as lock.
     - blocker
     - chgtol 1e-15 in every deck with kit flops (``doc/simulation.rst``). The loop bench
       counts oscillator pulses and voids its figure when any toggle edge lacks its pulse,
       and checks that the mean phase has settled before it counts.
     - ``flops`` bench with the ``toggle_faults`` row at every corner; each loop run checks its
       own window, though none has finished in CI yet.
   * - Oscillator P/N mismatch is 1.4 % sigma from the 0.5 um^2 trip device, and nothing
       measures it.
     - major
     - Trip device of eight 16/2 fingers, a four-unit sink, vbn decoupling in each oscillator.
       The attempts and their figures are in ``doc/oscillator.rst``.
     - ``oscillator_mismatch`` row (ten samples, 3 sigma at most 0.25 %).
   * - The DAC reference noise is left out of the noise figure.
     - major
     - vbn diode and DAC units from one unit device, nine units in the diode; a data-half
       ``.noise`` state.
     - ``noise`` bench prints ``dac_reference_uvrms`` beside ``noise_uvrms``
       (``doc/noise.rst``).
   * - The DAC unit current moves -6 % to +8 % over corners.
     - major
     - Units and reference from the same device: I_D moves +0.5 % and -0.8 %.
     - ``headroom`` bench prints I_D and gm/I_D at every corner (``doc/headroom.rst``).
   * - The sum-node diode starves at ss_cold near full scale, and the pair leaves saturation
       at ff_hot.
     - major
     - 140 nA bleed of unit devices, wider mirrors, and the series vcm replica, which keeps
       the pair near its own VSG across source and drain.
     - ``headroom`` bench: 71.3 nA at ss_cold, pair margin 202 mV at ff_hot
       (``doc/headroom.rst``); 68.8 nA at sf_cold and 145 mV at fs_hot (``doc/crossings.rst``).
   * - The RZ enable starts each data half on the previous steering.
     - minor
     - The enable comes from a kit flop on CLK whose clock is four buffers late and whose
       reset follows CLK.
     - The loop and phaselock decks, which carry the enable; the one finished lock run at tt
       (``doc/loop.rst``). No loop run has finished in CI yet.
   * - The IP never sees 5 ns clock edges.
     - minor
     - The benches drive CLK and CHOP straight from 5 ns sources; the retimer buffers them
       (clkbuf_4 and buf_1).
     - Every deck with the retimer.
   * - The oscillator bench uses its own mirror and too narrow a range.
     - minor
     - It drives the pair through gm_stage and bias, stepping vtune over 0.3 to 1.1 uA.
     - ``oscillator_linearity`` row.
   * - Loop runs time out on a busy machine.
     - major
     - chgtol 1e-15 without trtol (0.42 of the CPU of the earlier clean setting), the pull-in
       shortened by the filter preset, and each bench's ``minutes`` set from its measured
       wall time in a whole sign-off run.
     - CPU figures in ``doc/loop.rst``; CI wall time in the README.

Review of the locked loop, the drawn core and the revised plan
--------------------------------------------------------------

The locked loop and the drawn core were read, run from a clean clone and timed, and the plan's
revised Phase lock, Headroom, Budgets and CPU parts were worked again. The findings are numbered
on from the table above (26 to 40).

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26. The mean phase was interpolated in time between wraps, which misreads it by 0.03 to
       0.06 cycle once the RZ DAC bends the ramp.
     - major
     - ``tools/waves.py`` ``ramp_phases`` reads each oscillator's phase from its timing node,
       normalised over that cycle's own ramp. On one tt lock run the ripple of c read 0.045
       peak to peak the old way and 0.014 the new way (``doc/loop.rst``, Phase readout).
     - ``tests/test_waves.py`` against the event model's own c trace (within 0.001, where the
       old readout misses by 0.032 to 0.064); ``lock_startup`` and ``lock_point`` in CI.
   * - 27. Nothing tied the UP sources to the DN sinks, so the static balance spread c by
       sigma 0.025, and a share of parts locked inside the 53 to 61 dB dip.
     - blocker
     - Not mended in the circuit. Steered pumps with UP, DN and the offset from one reference
       diode of long nfet units, the offset one unit against three in each DN sink, gave
       sigma(c) = 0.003 on the static balance at every corner but did not lock in the loop
       (``doc/phase_lock.rst``). The lock point on the present pumps reads 0.329, 0.285 and
       0.384 at tt, ss_cold and ff_hot.
     - Open item ``matched_pumps``. The rows ``pump_spread`` and ``lock_point`` come with the
       matched pumps.
   * - 28. Power is 8.70 uW against a 6.7 uW plan.
     - major against the budget
     - Not mended in this step. The row's limit is 12 uW, and the oscillator core is drawn, so
       its comparator and its MIM count change with a new layout only.
     - ``power`` (pending while loop runs do not fit CI); the tt loop run of
       ``doc/simulation.rst`` read 8.75 uW.
   * - 29. The headroom bench held the timing nodes at vdd - 0.87 V, 0.14 V above the real
       bottom of the ramp at ss_cold.
     - minor
     - The bench places them at a diode copy of the trip device on the comparator's sink less
       the measured 65 mV overshoot, which lands within 4 mV of the oscillator bench's
       ``ramp_depth_v`` at every corner. The cascodes keep 58 mV at ss_cold.
     - ``headroom`` bench (``doc/headroom.rst``); ``ramp_depth_v`` of the oscillator bench.
   * - 30. The pull-in had 5 % margin at ss_cold.
     - major
     - Not mended. The present lock pulls in within 20, 120 and 91 clocks at tt, ss_cold and
       ff_hot with trapezoidal integration, and the loop bench settles 136 clocks to cover it.
       A preset from a replica of the lock sink with a pump boost, tried with the steered
       pumps, did not lock by clock 120 (``doc/phase_lock.rst``).
     - ``lock_startup`` at every corner in CI; open item ``pull_in_64``.
   * - 31. A loop run costs 65 to 90 CPU-minutes, so the main function is not signed off in CI.
     - blocker
     - Trapezoidal integration (0.76 of the CPU, toggle-clean on the flop bench at every
       corner) and an inverter for the bench's capture flop. A run at tt costs 47
       CPU-minutes with a 72-clock settle on a lightly loaded machine, against a budget of 30,
       and about 57 with the 136 clocks that the present pull-in needs on a full one
       (``doc/simulation.rst``, Cost of each bench).
     - Not covered in CI. All nine inputs meet their rows in full-length runs outside CI
       (``doc/loop.rst``, Full-length runs); the rows stay in ``signoff/pending`` with those
       records, and the loop bench's limit bounds CI's time.
   * - 32. Open-item reasons quoted old runs.
     - minor
     - Each reason in ``signoff/pending`` now quotes the latest run by commit in one or two
       sentences, and the history stays in ``doc/``.
     - ``signoff/pending``, printed at the end of every CI run.
   * - 33. A new user could not set up from the README.
     - minor
     - The Makefile builds and uses its own venv, the README gives the main job and the tests
       as its two commands, and each long target states its run time and ``JOBS``. The post
       scripts fail with one line on a missing, cut or garbled waveform.
     - ``make test`` in ``.ci/run``; ``tests/test_loop_post.py``, ``tests/test_pair_post.py``.
   * - 34. Nine loop runs on 8 cores take two loop-run times, and the budget had no measured
       way to reach it.
     - blocker
     - CI is planned as twice a loop run plus 25 minutes. Each candidate was measured on a
       16-clock cut of the loop deck with its toggle check before use (``doc/simulation.rst``).
       On a 2-core machine the loop runs alone would take five rounds, which is recorded as a
       risk.
     - ``doc/simulation.rst``; CI wall time in the README.
   * - 35. A preset that tracks the sink's threshold alone leaves 49 to 58 mV of vtune to slew.
     - major
     - Tried with the steered pumps: a follower drove C1 to the replica, its PMOS switch was
       held off with negative VGS in hold, and the replica and follower were cut after release.
       The replica left 72 mV at ss_cold and 65 mV at ff_hot, as the finding predicts, and the
       loop did not lock in time (``doc/phase_lock.rst``). Not in the circuit.
     - Open item ``pull_in_64``; ``hold_droop`` (own row, at most 0.1 % of f0 at every corner)
       holds the present hold.
   * - 36. A readout from the ramp alone is not the model's phase, since it misses the dead
       window.
     - major
     - The readout is d_k + q(1 - d_k) on the ramp and the time since the wrap inside the dead
       window, with d_k measured on each cycle (29.4 ns, 0.015 of a clock, at tt).
     - ``tests/test_waves.py`` with a 50 ns dead window and clocks that land in it.
   * - 37. The static pump balance missed the locked c by 0.044, likely the DN switches' charge
       injection.
     - major
     - Tried with the steered pumps (the four switches of a pump one device, the currents
       steered to a dump node that a follower holds at vtune, cascodes on every copy); not in
       the circuit, since those pumps did not lock in the loop.
     - Open item ``matched_pumps``.
   * - 38. One command for the loop and the model couples their failures.
     - major
     - ``benches/loop_bench.py`` prints ``density_gap`` only from a valid transistor run and 1
       from a voided one, names the model's figure ``model_density``, keeps the block runs'
       and the model's logs in files of the run's folder, and exits non-zero when any
       simulation in it fails. The block runs and the model add about 4 minutes to a tt loop
       run (``doc/model.rst``).
     - ``tests/test_loop_bench.py``; ``model_agreement`` (pending while the tt loop runs end at
       the bench limit in CI).
   * - 39. The loop's density depends on the integration method by 0.023 at ff_hot.
     - major
     - A reference run (gear, reltol 1e-5, 2 ns maximum step, ff_hot, +10 mV) read 188 ones
       of 256 where trap reads 183, so trap fails the one-count test; its count began before
       its lock had settled, so a reference with the 136-clock settle comes next, and the
       benches still run trap until a candidate passes it (``doc/simulation.rst``).
     - Open item ``solver_reference``; ``doc/simulation.rst``, Reference and candidates.
   * - 40. The DC transfer bends between the rows' inputs.
     - major for SNDR
     - The model takes the Gm stage's whole DC sweep in 2.5 mV steps from the block runs, so
       its transfer follows the stage's curve between the rows' inputs. The transistor transfer
       over nine inputs at tt and ff_hot is not recorded yet: tt has five inputs (-15, -10, 0,
       +10, +15 mV) and ff_hot two (doc/model.rst).
     - Open item ``transfer_record``; the model's fine DC sweep (``make model-dc``).
