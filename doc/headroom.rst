Headroom of the Gm stack
========================

The Gm stage is a stack between vdda and vss. On the input side it is the pfet_01v8_lvt tail,
the pfet_01v8_lvt pair and the NMOS mirror diode at the sum node, with the bleed and DAC sinks
on the same node. On the output side the mirror output and the lock sink share the drain node
under the output chopper and the NMOS cascode, which feeds the oscillator's timing node. The
input sits at vcm, which the bias cell takes from a diode-connected pfet_01v8_lvt replica. The
replica tracks the pair's threshold, so vcm is high at ss_cold (where the tail is squeezed) and
low at ff_hot (where the pair is squeezed against the mirror diode's VGS). These two cases set
the sizes.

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
are held straight, and both timing nodes sit at vdd - 0.87 V, just under the comparator trip
(0.75 V at ss_cold). VDSsat is the BSIM4 value of the operating point. Margins are VDS (or VSD)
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
CORNER in tt, ss_cold and ff_hot.

===============================  =======  =======  =======  ====
Figure                           tt       ss_cold  ff_hot   Unit
===============================  =======  =======  =======  ====
vcm                              0.560    0.683    0.411    V
vbn                              0.934    0.970    0.900    V
vcas                             1.043    1.072    1.020    V
Mirror output drain, zero state  0.473    0.461    0.499    V
vtune at 0.38 uA                 0.816    0.855    0.776    V
Timing node                      0.93     0.75     1.11     V
Tail current                     1.022    0.954    1.080    uA
Mirror output, zero state        0.262    0.226    0.293    uA
Bleed, a side                    139.1    139.7    138.2    nA
DAC unit                         107.6    108.2    106.8    nA
Cascode current, highest         1.110    1.072    1.145    uA
Lock sink at vtune = 1.0 V       1.021    0.872    1.150    uA
Lock sink at vtune = 0.3 V       0.00004  0.00001  0.0003   uA
Tail VSD                         0.616    0.199    1.081    V
Tail VDSsat                      0.053    0.047    0.062    V
Pair margin                      0.357    0.592    0.070    V
Sum-node diode, DAC side         104.5    65.7     143.8    nA
Input chopper overdrive          0.551    0.118    1.030    V
Output chopper overdrive         0.625    0.338    0.912    V
Output chopper drop              2.6      4.4      2.0      mV
Lock sink margin                 0.091    0.088    0.092    V
Mirror output margin             0.236    0.242    0.235    V
Cascode margin                   0.367    0.203    0.513    V
Bleed sink margin                0.190    0.206    0.150    V
DAC sink margin                  0.187    0.204    0.148    V
===============================  =======  =======  =======  ====

Every requirement holds at the three corners. The tightest are the input chopper at ss_cold
(118 mV against 100 mV), the pair at ff_hot (70 mV against 50 mV, in state datan) and the
sum-node diode at ss_cold (66 nA against 50 nA, also datan). The lock sinks are tightest at
the top of their range (about 90 mV at 0.8 uA) and the cascodes at the bottom (0.20 V at
ss_cold). Between 0.3 V and 1.0 V of vtune the lock sinks cover 0.2 to 0.8 uA a side at every
corner, with least room at ss_cold (0.87 uA at 1.0 V). The supply and temperature crossings (slow and hot, fast and cold at low supply)
were not run.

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
I_D                 215.3    216.4    213.6    nA
gm at +-20 mV       5.19     5.49     4.63     uS
gm/I_D              24.1     25.4     21.7     1/V
I_D/(2 gm)          20.7     19.7     23.1     mV
==================  =======  =======  =======  ====

gm/I_D moves by +5.2 % at ss_cold and -10.2 % at ff_hot from tt. I_D alone moves by +0.5 %
and -0.8 %, against -6 % to +8 % when one W = 0.55 diode fed a stack of W = 0.95 devices.

Design notes
------------

The replica runs at about half the pair's current density (W = 6, L = 16). It was 1/4 before
the data-half states were added to the testbench. At 1/4 the pair margin at ff_hot fell to
-6 mV in state datan, where the far diode carries the pair's current less the bleed, with no
DAC, and costs the pair about 60 mV of margin against the zero state. Half density and mirror devices
widened from 0.84 to 1.05 um bring it to 70 mV, and the tail still has 0.2 V at ss_cold.

The bleed is 140 nA (two strings of seven unit devices). At 200 nA a loop run at ss_cold left
the DAC-side diode with 5 nA in a data half at 20 mV, and its pole grew past half a clock
(Design review, review of the first transistor cut).

The vcas leg runs at 100 nA, so the lock sinks' drains sit near 0.47 V. At 40 nA the lock
sinks at 0.8 uA had no margin left (3 mV at tt with a sink of two unit devices in parallel),
and at 80 nA 45 mV.
