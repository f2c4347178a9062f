Headroom of the Gm stack
========================

The Gm stage is a stack of four devices between vdda and vss: the pfet_01v8_lvt tail, the
pfet_01v8_lvt pair, the NMOS mirror diode at the sum node and, on the output side, the mirror
output with the output chopper and the NMOS cascode. Its input sits at vcm, which the bias cell
takes from a diode-connected pfet_01v8_lvt replica. The replica tracks the pair's threshold, so
vcm is high at ss_cold (where the tail is squeezed) and low at ff_hot (where the pair is squeezed
against the mirror diode's VGS). These two cases set the sizes.

The figures below come from ``signoff sim signoff/frontend.toml headroom --corner CORNER`` for
CORNER in tt, ss_cold and ff_hot. The testbench holds the input shorted through the 10 kohm source
network, the choppers straight and the DAC in its zero state. The timing nodes are held at
vdd/2. The comparator trips about 0.93 V below vdda at ss_cold (0.69 V), so the cascode margin
at the bottom of a ramp there is about 0.12 V less than the table shows.
VDSsat is the BSIM4 value of the operating point. Margins are VDS (or VSD) minus VDSsat, and
overdrives are VGS minus VTH of the conducting switch.

Requirements
------------

=====================  ==========================================  ==========
Node                   Requirement                                 Corner
=====================  ==========================================  ==========
Tail                   VSD at least 150 mV, VDSsat at most 0.1 V   ss_cold
Pair                   VSD at least VDSsat + 50 mV                 ff_hot
Chopper switches       gate overdrive at least 100 mV              every
Cascodes, sinks        saturated (positive margin)                 every
=====================  ==========================================  ==========

Results
-------

=========================  =======  =======  =======  ====
Figure                     tt       ss_cold  ff_hot   Unit
=========================  =======  =======  =======  ====
vcm                        0.518    0.645    0.365    V
Tail current               1.028    0.963    1.087    uA
Output current, a side     0.212    0.172    0.250    uA
Pair gm/ID                 10.4     11.8     8.8      1/V
Tail VSD                   0.657    0.237    1.126    V
Tail VDSsat                0.054    0.047    0.062    V
Pair VSD                   0.517    0.742    0.251    V
Pair VDSsat                0.148    0.126    0.178    V
Pair margin                0.370    0.616    0.072    V
Input chopper overdrive    0.608    0.171    1.093    V
Output chopper overdrive   0.830    0.542    1.125    V
Cascode margin             0.503    0.429    0.564    V
Mirror output margin       0.147    0.161    0.134    V
Bleed sink margin          0.279    0.299    0.239    V
DAC sink margin            0.283    0.303    0.245    V
=========================  =======  =======  =======  ====

The bleed and DAC sinks are series stacks of L=16 devices, and their margin is that of the top
device, where the stack saturates.

Every requirement holds at the three corners. The tightest are the pair at ff_hot (72 mV
against 50 mV) and the input chopper at ss_cold (171 mV against 100 mV). The supply and
temperature crossings (slow and hot, fast and cold at low supply) were not run.

Design notes
------------

The replica runs at ID/W = 8.9e-9 A/um, which is about 1/4 of the pair's current density
since the pair was widened to 14/16 for the noise row. We ran the headroom testbench once with
the replica twice as wide (1/8 of the pair density): vcm fell by 41 mV at ss_cold and 49 mV at
ff_hot, the tail VSD at ss_cold rose to 0.277 V, and the pair margin at ff_hot fell to 23 mV,
under its 50 mV line. So the replica stays at 1/4.

The mirror diodes are wider (0.84/16, gm/ID about 9) than their noise alone would ask for.
In the first cut (0.42/16 mirrors, 7/16 pair) the sum nodes sat 0.1 V higher at ff_hot and the
pair margin was -6 mV.
