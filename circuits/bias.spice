* Bias mirror tree, cascode bias and input common-mode replica
.subckt bias ibias vbp vbn vcas vcm vdda vss

* vbn diode
* The vbn unit device is nfet_01v8 W=0.55 L=16 at 500 nA (gm/ID 4.9, 1.45e-5 A per square).
* The diode is nine units, three strings of three, so it keeps the unit's W/L and current
* density at nine times its area (79 um^2), which holds its 1/f small against the DAC
* reference budget. The DAC units are strings of the same device.
xn_ref1 ibias vbn ra1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_ref2 ra1 vbn ra2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_ref3 ra2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_ref4 ibias vbn rb1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_ref5 rb1 vbn rb2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_ref6 rb2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_ref7 ibias vbn rc1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_ref8 rc1 vbn rc2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_ref9 rc2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
* The metal-1 strap keeps ibias and vbn separate nets; no DC current flows in it.
r_strap ibias vbn sky130_fd_pr__res_generic_m1 w=0.14 l=0.56

* vbp leg, 500 nA
* a copy of the vbn diode, so the tail follows ibias as exactly as the DAC does
xn_vbp1 vbp vbn pa1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_vbp2 pa1 vbn pa2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_vbp3 pa2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_vbp4 vbp vbn pb1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_vbp5 pb1 vbn pb2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_vbp6 pb2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_vbp7 vbp vbn pc1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_vbp8 pc1 vbn pc2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_vbp9 pc2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
* five units of 100 nA, gm/ID 18, pfet_01v8_lvt L=4 tt table (ID/W 7.9e-9)
xp_vbp1 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98
xp_vbp2 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98
xp_vbp3 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98
xp_vbp4 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98
xp_vbp5 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98

* vcm replica
* A copy of one tail unit, the input pair and the sum-node diode in series, so that rs sits
* where the tail's drain does. vcm then follows the PMOS threshold down and the NMOS threshold
* up, which holds both the tail and the pair at the skewed corners (fs and sf), where a PMOS
* diode to vss alone squeezed one or the other.
* one 100 nA vbp unit, the tail's own device
xp_vcm rs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98
* the pair's device at its density (W/L 14/16 at 0.5 uA), well on its source like the pair's
xp_rep vcm vcm rs rs sky130_fd_pr__pfet_01v8_lvt w=2.8 l=16 as=0.812 ad=0.812 ps=6.18 pd=6.18
* the sum-node diode's device (nfet_01v8_lvt L=16) at 0.6 of its density, so vcm sits about
* 35 mV under the sum nodes (0.58 V at tt) and the pair keeps about its own VSG across its
* drain. W=0.64 balances the tail's 0.26 V at ss_cold against the pair's 0.15 V of margin at
* fs_hot.
xn_rep vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=16 as=0.1856 ad=0.1856 ps=1.86 pd=1.86

* vcas leg
* one vbp unit, 100 nA
xp_cas vcas vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98
* Six L=16 devices in series make one L=96 diode, which puts the mirror output drains near
* 0.47 V. That holds the lock sinks saturated at 0.8 uA and leaves the cascodes 0.2 V at the
* timing node's lowest level (0.75 V at ss_cold).
xn_cas1 vcas vcas c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_cas2 c1 vcas c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_cas3 c2 vcas c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_cas4 c3 vcas c4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_cas5 c4 vcas c5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_cas6 c5 vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends bias
