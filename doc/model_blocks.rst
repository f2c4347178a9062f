Block runs for the real-number model
====================================

The real-number model takes its parameters from short transistor runs of each block at the
corner it models. ``benches/model_blocks.py`` is the model bench's command: signoff starts it
once a corner, and it runs the decks in ``benches/blocks/`` one after the other, each with the
corner's header and netlist placed after its title line, so the oscillator core is the
extracted one. Each deck writes its operating points, sweeps or waves with ``wrdata``, and the
command reads them back strictly. An ngspice error, a missing file, a short table or a line
that does not parse stops the run with one line on standard error and a non-zero exit, and
nothing is ever defaulted. The parameters go to ``params.txt`` in the run's folder. Until the
model is merged the command prints only ``blocks_seconds``, the wall time of the block runs,
and keeps each deck's own time in ``blocks_seconds.txt`` beside the logs.

Block runs
----------

Every deck feeds vdda and vddd from {vdd} through 10 ohm and ibias with 500 nA. Wherever the
Gm stage drives the oscillators, the timing nodes are held 0.5 V under vdda (a typical
mid-ramp level) by a source through two ammeters, and a current is positive when it is drawn
out of the node, which is the direction that ramps it. The input always comes from a floating
source through 10 kohm a side, so inp and inn sit at vcm.

===================  ===========================================  ==========================================
Deck                 Circuit and analysis                         Parameters
===================  ===========================================  ==========================================
gm_stage.sp          bias, gm_stage and dac in seven copies:      gm_vin, gm_ip_c0 ... gm_in_c1,
                     operating point, DC sweep of vin (-30 to     dac_hi_*, dac_lo_*,
                     +30 mV in 2.5 mV), DC sweep of vtune (0 to   lock_vtune, lock_ip, lock_in
                     1.1 V in 25 mV)
dac_step.sp          one copy, unit B steered from sumn to sump   sum_tau
                     at 1 us, 4 us transient
oscillator.sp        extracted pair on two ideal control          osc_i, osc_fp, osc_fn, osc_dead
                     currents, toggle flop loads: nine current
                     windows, then 0.65 uA with a 0.5 ns step
pumps.sp             bias and phase_lock copies with static       pump_*, filter_r, filter_c1, filter_c2
                     detector outputs, vtune held at the lock
                     point: operating point and AC
preset.sp            bias, gm_stage and phase_lock from a 10 us   vtune_start
                     supply ramp with no operating point
retimer.sp           bias, retimer and dac, four clocks, P's      dac_rise_delay, dac_fall_delay, pfd_reset
                     pulses from a source
benches/noise.sp     the noise bench's own deck                   noise_input
===================  ===========================================  ==========================================

The pumps deck runs last among the analog decks because it needs the corner's lock point. We
take the current at which the mean of fP and fN equals fs from the oscillator tables, subtract
the mirror output at zero input (the mean of P and N over both CHOP states), and read the
vtune at which the mean lock sink current makes up the rest. The pumps and the filter are
measured at that vtune, and the file's first comment lines give it.

Definitions
-----------

=====================================  =======================================================================
Parameter                              Measurement
=====================================  =======================================================================
gm_ip_c0, gm_in_c0, gm_ip_c1, gm_in_c1 current drawn from P's and N's timing node against gm_vin, DAC in its
                                       zero state (unit A on sump, unit B on sumn), vtune = 0, CHOP low (c0)
                                       or high (c1)
dac_hi_*, dac_lo_*                     change of those currents from the zero state with both units on sump
                                       (hi) or on sumn (lo), vin = 0
sum_tau                                time from the step of unit B to the last crossing of 63.2 % of P's
                                       settled change, the settled level being the mean of the last 0.5 us
dac_rise_delay                         CLK rising through vdd/2 to the steering input of the unit that moves
                                       in that data half through vdd/2 (unit B rising for data 1, unit A
                                       falling for data 0), mean over clocks 1 to 3
dac_fall_delay                         the same from CLK falling to the unit's return
pfd_reset                              width of P's detector clear (resetp under vdd/2) after the pulse sets
                                       DN, mean over clocks 1 to 3
lock_ip, lock_in                       extra current drawn by the lock sinks at lock_vtune against vtune = 0,
                                       zero state, vin = 0, CHOP low
osc_fp, osc_fn                         one period at each current, timed where the ramp is 0.45 V under the
                                       pair's vdda with the oscillator bench's re-arm rule
osc_dead                               from a wrap (the deepest point of a ramp) to the restart (the next
                                       ramp extrapolated from its 10 mV and 30 mV depths back to zero), mean
                                       over P and N and the whole cycles after the first, at 0.65 uA
pump_up_*, pump_dn_*                   current of each path alone at the lock point against the copy with
                                       every path off
pump_offset                            current drawn from vtune by the copy with every path off
filter_r                               real part of the filter's impedance at 10 kHz
filter_c1                              imaginary part of the filter's admittance over omega at 10 Hz
filter_c2                              the same for the gm_stage's vtune pin, the lock sinks' gates
vtune_start                            vtune at the end of the 10 us supply ramp, detectors idle
noise_input                            the noise bench's noise_uvrms over sqrt(999 Hz), from its own groups
=====================================  =======================================================================

filter_r, filter_c1 and filter_c2 come from the AC run, not from the netlist. Above about
100 kHz the poly resistor's own capacitance lowers the apparent C1, so R is taken at 10 kHz,
near the loop's zero and crossover. The front end's 10 fF wire estimate on vtune is not in
filter_c2.

Accuracy
--------

The oscillator windows are the expensive part, so each one is as short as the frequency
allows. A run of the same deck at reltol 1e-5 with five periods a window showed that the first
whole period after a current step is up to 1.5e-4 off the settled periods in about half the
windows, and that the second is within 1e-5. The same comparison showed that reltol 1e-4
reads every period 1e-4 to 3e-4 short. The deck therefore runs at reltol 1e-5, leaves out the
period that holds the step and the one after it, and times the next. At tt its frequencies are
within 1.2e-5 of the reference's settled periods. With nominal devices fP and fN of the
extracted pair then differ by a steady 6e-5 to 8e-5 at every current, which is the drawn
pair's own asymmetry. Before that change the two read up to 3.8e-4 apart.

The retimer deck runs with a 2 ns maximum step. A run with a 0.2 ns maximum step at tt gave
the same delays and clear pulse to within 10 fs.

Results
-------

``signoff sim`` of the model bench at each corner with the decks of commit c59e8a4, one
corner at a time, with a load average of about ten on the 8-core machine. Currents are per
side, and the slope is that of gm_ip_c0 - gm_in_c0 over -10 to +10 mV. The oscillator deck
takes about two thirds of the wall time (166 s at ff_hot), the gm_stage deck 44 s and the
retimer deck 40 s.

===========================  ==================  ==================  ==================
Figure                       tt                  ss_cold             ff_hot
===========================  ==================  ==================  ==================
gm_ip_c0 at 0 mV             261.3 nA            232.9 nA            288.8 nA
slope of P - N, +-10 mV      5.199 uS            5.560 uS            4.729 uS
dac_hi_p_c0                  -105.8 nA           -106.1 nA           -105.0 nA
lock point (vtune)           0.850 V             0.934 V             0.753 V
current for f0 = fs          0.734 uA            0.859 uA            0.611 uA
osc_fp at 0.65 uA            456.8 kHz           394.5 kHz           543.3 kHz
largest fP/fN - 1            8.3e-05             8.1e-05             9.0e-05
osc_dead                     34.4 ns             50.7 ns             26.6 ns
sum_tau                      83.9 ns             87.2 ns             84.3 ns
dac_rise_delay               0.95 ns             1.91 ns             0.57 ns
dac_fall_delay               1.20 ns             2.16 ns             0.78 ns
pfd_reset                    216 ps              354 ps              159 ps
pump_up_p, pump_dn_p         20.45, 21.53 nA     18.45, 20.01 nA     21.92, 21.85 nA
pump_offset                  4.76 nA             4.13 nA             4.51 nA
filter_r                     1.496 Mohm          1.721 Mohm          1.271 Mohm
filter_c1, filter_c2         15.50, 0.572 pF     17.39, 0.589 pF     13.70, 0.552 pF
vtune_start                  0.777 V             0.642 V             0.853 V
noise_input                  153.2 nV/rtHz       136.7 nV/rtHz       178.5 nV/rtHz
wall time (s)                255                 196                 255
===========================  ==================  ==================  ==================

The lock points sit where the plan expects them (0.85, 0.94 and 0.75 V). The supply ramp
leaves vtune 73 mV under the lock point at tt, 292 mV under it at ss_cold and 100 mV over it
at ff_hot, so ss_cold has the longest slew in the pull-in. The preset deck holds the
detectors idle, and the offset sink alone moves vtune by about 3 mV over the ramp.

In every run, unit B's steering input shows a full-swing glitch at the start of a data half
whose data is 0 after a data half of 1: 133 ps at tt, 256 ps at ss_cold and 76 ps at ff_hot.
The RZ enable reaches the and2 before the new steering does. At about 107 nA a unit that is at
most 27 aC against 104 fC in a data half, and the parameters leave it out.
