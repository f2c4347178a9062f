Input noise of the Gm stage
===========================

The input_noise row is an estimate from ``.noise`` on the bias, gm_stage and dac cells with
the 10 kohm source network. ngspice has no periodic noise analysis, so the testbench holds
both choppers straight and the post script (``benches/noise_post.py``) applies the chopping
by hand. Every device that sits between the two choppers (pair, input switches, mirrors,
bleed, lock sinks, DAC) has its 1/f density taken at the 32 kHz chop frequency and spread
flat over the band. Everything else is integrated over 1 Hz to 1 kHz as simulated. Each
device's output noise is divided by the source-to-output gain at the same frequency, so the
table below is input-referred.

The DAC sits in its zero state (unit A on sump, unit B on sumn), and vtune comes from a diode
copy of one lock sink fed with the lock's tt current of 0.38 uA, since there is no phase lock
in the testbench. ``noise_uvrms``, the row's figure, is the root sum of every group in this
state.

Results
-------

The figures come from ``signoff sim signoff/frontend.toml noise --corner CORNER`` on commit
1542924. Groups under 0.01 uVrms (tail, bias, vbn diode, the vtune diode, supply) are left
out. The crossings are in ``doc/crossings.rst``, where fs_hot reads 5.73 uVrms.

===================  =======  =======  =======  ======
Group                tt       ss_cold  ff_hot   Budget
===================  =======  =======  =======  ======
source, thermal      0.58     0.55     0.62     0.6
pair, thermal        2.28     2.08     2.58
pair, 1/f            0.20     0.19     0.20
input switches       0.32     0.50     0.28
mirrors, thermal     3.35     2.91     4.00
mirrors, 1/f         0.51     0.44     0.58
bleed, thermal       0.85     0.77     0.98     1.2
lock sinks, thermal  2.09     1.86     2.44     1.5
lock sinks, 1/f      0.78     0.77     0.81
DAC, thermal         0.73     0.66     0.84     1.2
cascodes, 1/f        0.10     0.09     0.11
noise_uvrms          4.84     4.32     5.64     6 (row)
===================  =======  =======  =======  ======

All values are uVrms over 1 Hz to 1 kHz. The row holds at the three corners, with ff_hot the
tightest, because the pair's gm/ID falls there while the NMOS currents stay put.

The mirrors and lock sinks are over their budget lines. In a ``.noise`` run of single
devices at tt (L = 2 to 16, 0.2 and 0.4 uA), the kit's nfet_01v8 and nfet_01v8_lvt models gave
a channel thermal noise of about 2.0 and 1.8 times 4kT gm, against the 2/3 that the budget
assumed. The lock sinks are already at the
lowest W/L that still reaches 0.8 uA at vtune = 1.0 V at ss_cold (three strings of two unit
devices), so their thermal noise can only fall with a wider vtune range.

DAC reference noise in the data half
------------------------------------

In the zero half the vbn noise reaches both sum nodes alike and cancels. In the data half
both DAC units sit on one sum node, so the 1/f of the vbn diode and of the DAC units enters
the signal path times the data. After chopping and RZ its low-frequency part is scaled by
vin/(2 FS), whose rms is 0.2231 for a -4 dBFS sine. The testbench runs a second ``.noise``
with both units on sump, and the post script integrates the vbn diode and DAC 1/f over the
band without chopping, then applies that factor. Their thermal noise is white in either half,
so it is already counted in the zero-half figure.

==================================  =======  =======  =======  ======
Figure                              tt       ss_cold  ff_hot   Budget
==================================  =======  =======  =======  ======
data_reference_flicker_uvrms        1.77     1.75     1.80
data_dac_flicker_uvrms              0.83     0.82     0.85
dac_reference_uvrms (-4 dBFS)       0.436    0.431    0.444    1.0
==================================  =======  =======  =======  ======

The first two are unscaled. At full scale the factor is 0.5, so together they would give
about 1.0 uVrms there. The vbn
diode is nine unit devices (79 um^2). With a single unit device the vbn 1/f was 5.65 uVrms
unscaled at tt, 1.3 uVrms at -4 dBFS (Design review, review of the first transistor cut).
