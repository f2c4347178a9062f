Headroom of the Gm stack
========================

The Gm stage is a stack between vdda and vss. On the input side it is the pfet_01v8_lvt tail,
the pfet_01v8_lvt pair and the NMOS mirror diode at the sum node, with the bleed and DAC sinks
on the same node. On the output side the mirror output and the lock sink share the drain node
under the output chopper and the NMOS cascode, which feeds the oscillator's timing node. The
input sits at vcm, which the bias cell takes from a replica of one input branch: a tail unit
on vbp, a diode-connected pfet_01v8_lvt at the pair's current density with its well on its
source, and an nfet_01v8_lvt diode like the sum-node diode, all in series at 100 nA. vcm is the
PMOS replica's gate and drain, and it sits at the NMOS diode's VGS, about 35 mV under the sum
nodes. The pair then keeps about its own VSG across source and drain whatever the NMOS does,
and the tail gets vdda less one NMOS VGS and one PMOS VSG. The tail is tightest at 1.62 V with
slow PMOS (ss_cold, sf_cold) and the pair with fast PMOS at 70 C (ff_hot, fs_hot), and the PMOS
spread no longer counts twice.

The testbench solves seven copies of bias, gm_stage and dac in one operating point, each in its
own DC state, and two more copies in the zero state with vtune driven to 1.0 V and 0.3 V,
the ends of the range that the phase lock can reach:

==========  ===========  ======================================  ==============
State       Input        DAC                                     Lock current
==========  ===========  ======================================  ==============
zero        0            unit A on sump, unit B on sumn          0.38 uA (tt)
datap       +20 mV       both units on sump                      0.38 uA
datan       -20 mV       both units on sump                      0.38 uA
highp/n     +-20 mV      both units on sump                      0.8 uA
lowp/n      +-20 mV      both units on sump                      0.2 uA
==========  ===========  ======================================  ==============

With both units on sump, one of datap and datan puts the DAC on the side that the input
lowers, which is the sum-node diode's worst case, and the other leaves the most current in the
far diode, which is the pair's worst case. The lock's range (0.2 to 0.8 uA a side) sets the
cascode current between about 0.45 and 1.1 uA. There is no phase lock in the testbench, so vtune
comes from a diode copy of one lock sink fed with the lock current of each state. The choppers
are held straight, and both timing nodes sit at their lowest level in the running oscillator.
That level is taken at each corner from a diode copy of the comparator's trip device on the
comparator's own sink, which gives the static trip, less 65 mV for the ramp's overshoot before
the reset. The oscillator bench's ``ramp_depth_v`` (the deepest point of P's ramp at 0.65 uA)
read 0.947, 1.013 and 0.849 V below vdda at tt, ss_cold and ff_hot, 64, 61 and 65 mV past the
static trip of 0.883, 0.952 and 0.784 V (``signoff sim signoff/frontend.toml oscillator
--corner C`` on the circuits of commit 8c7a0a3), so the copy follows the corner and lands
within 4 mV of the measured level. Until that change the nodes sat at vdd - 0.87 V at every
corner, 0.14 V above the real bottom of the ramp at ss_cold. VDSsat is the BSIM4 value of the operating point. Margins are VDS (or VSD)
minus VDSsat, taken as the smallest over all states and both sides, and overdrives are VGS
minus VTH of the conducting switch. The bleed, DAC and lock sinks are strings of the vbn unit
device, and their margin is that of the top device, where a string saturates.

Requirements
------------

=====================  ===========================================  ==========
Node                   Requirement                                  Corner
=====================  ===========================================  ==========
Tail                   VSD at least 150 mV, VDSsat at most 0.1 V    ss_cold
Pair                   VSD at least VDSsat + 50 mV                  ff_hot
Sum-node diode         at least 50 nA in the data half at 20 mV     ss_cold
Chopper switches       gate overdrive at least 100 mV               every
Cascodes, sinks        saturated (positive margin)                  every
=====================  ===========================================  ==========

Results
-------

The figures come from ``signoff sim signoff/frontend.toml headroom --corner CORNER`` for
CORNER in tt, ss_cold and ff_hot, on commit 1542924, except the timing node and the cascode
margin, which were run again with the timing nodes at each corner's lowest ramp level (the
circuits of commit 8c7a0a3, where every other figure of the table came out within 2 mV). The same lines at the crossings of the
ranges, where sf_cold is the tail's and the diode's worst case and fs_hot the pair's, are in
``doc/crossings.rst``.

===============================  =======  =======  =======  ====
Figure                           tt       ss_cold  ff_hot   Unit
===============================  =======  =======  =======  ====
vcm                              0.584    0.619    0.543    V
vbn                              0.934    0.970    0.900    V
vcas                             1.043    1.072    1.020    V
Mirror output drain, zero state  0.473    0.461    0.499    V
vtune at 0.38 uA                 0.816    0.855    0.776    V
Timing node                      0.852    0.603    1.131    V
Tail current                     1.020    0.967    1.069    uA
Mirror output, zero state        0.261    0.232    0.288    uA
Bleed, a side                    139.1    139.7    138.2    nA
DAC unit                         107.6    108.2    106.8    nA
Cascode current, highest         1.109    1.078    1.141    uA
Lock sink at vtune = 1.0 V       1.021    0.872    1.150    uA
Lock sink at vtune = 0.3 V       0.00004  0.00001  0.0003   uA
Tail VSD                         0.592    0.262    0.951    V
Tail VDSsat                      0.053    0.047    0.062    V
Pair margin                      0.381    0.527    0.202    V
Sum-node diode, DAC side         103.5    71.3     136.0    nA
Input chopper overdrive          0.525    0.189    0.885    V
Output chopper overdrive         0.624    0.339    0.911    V
Output chopper drop              2.6      4.4      2.0      mV
Lock sink margin                 0.091    0.088    0.092    V
Mirror output margin             0.236    0.240    0.236    V
Cascode margin                   0.290    0.058    0.534    V
Bleed sink margin                0.189    0.211    0.145    V
DAC sink margin                  0.187    0.208    0.143    V
===============================  =======  =======  =======  ====

Every requirement holds at the three corners. The tightest are the input chopper at ss_cold
(189 mV against 100 mV), the pair at ff_hot (202 mV against 50 mV, in state datan) and the
sum-node diode at ss_cold (71 nA against 50 nA, also datan). The tail keeps 262 mV at ss_cold,
which holds its current within 5 % of tt, and the DAC-side diode's current follows the tail's.
The lock sinks are tightest at the top of their range (about 90 mV at 0.8 uA) and the cascodes
at the bottom of the ramp at ss_cold (58 mV, still saturated). Between 0.3 V and 1.0 V of vtune the lock sinks cover 0.2
to 0.8 uA a side at every corner, with least room at ss_cold (0.87 uA at 1.0 V).

Gain over corners
-----------------

The loop's density gain depends on gm/I_D, the pair's transconductance over the DAC current.
The DAC units and the vbn diode are strings of one unit device, so I_D follows ibias at every
corner, and what is left is the spread of the pair's own gm/ID. The testbench takes gm from
the difference of the output currents between datap and datan (40 mV apart) and I_D from the
zero state.

==================  =======  =======  =======  ====
Figure              tt       ss_cold  ff_hot   Unit
==================  =======  =======  =======  ====
I_D                 215.3    216.5    213.6    nA
gm at +-20 mV       5.18     5.54     4.72     uS
gm/I_D              24.1     25.6     22.1     1/V
I_D/(2 gm)          20.8     19.5     22.6     mV
==================  =======  =======  =======  ====

gm/I_D moves by +6.3 % at ss_cold and -8.3 % at ff_hot from tt. I_D alone moves by +0.6 %
and -0.8 %, against -6 % to +8 % when one W = 0.55 diode fed a stack of W = 0.95 devices.

Design notes
------------

The first replica was a pfet_01v8_lvt diode from vcm to vss, fed by one vbp unit and run
below the pair's density (1/4, then 1/2 once the data-half states showed the pair at -6 mV of
margin at ff_hot). That holds ss and ff, but it puts the PMOS threshold into vcm with the same
sign as into the pair's VSG, so the PMOS spread counts twice against the tail and the pair,
while the sum node follows the NMOS. At the skewed crossings the two move apart: at fs, 1.98 V,
70 C the pair lost saturation by 81 mV, and at sf, 1.62 V, 0 C the tail kept 103 mV
(``doc/failures.rst``). The series replica takes the PMOS threshold out of the pair's share
and the NMOS threshold out of the tail's. The NMOS diode's width sets where vcm sits between
the two lines. At W = 0.42 the tail kept 0.21 V at ss_cold and the pair 0.20 V at fs_hot, at
W = 0.84 0.29 V and 0.12 V, and W = 0.64 gives 0.26 V and 0.15 V.

A replica of tail and pair under a PMOS diode from vdda (vcm at vdda less two VSG) also fixes
the tail's share, but vcm then follows the supply. At fs_hot it reached 1.39 V, where the input
chopper's NMOS switches no longer turn on (overdrive -0.23 V).

The bleed is 140 nA (two strings of seven unit devices). At 200 nA a loop run at ss_cold left
the DAC-side diode with 5 nA in a data half at 20 mV, and its pole grew past half a clock
(Design review, review of the first transistor cut).

The vcas leg runs at 100 nA, so the lock sinks' drains sit near 0.47 V. At 40 nA the lock
sinks at 0.8 uA had no margin left (3 mV at tt with a sink of two unit devices in parallel),
and at 80 nA 45 mV.
