* Bias mirror tree, cascode bias and input common-mode replica
.subckt bias ibias vbp vbn vcas vcm vdda vss

* vbn diode
* 500 nA at gm/ID 4.9, nfet_01v8 L=16 tt table (ID/W 9.05e-7); every vbn sink runs at
* this density, 1.45e-5 A per square
xn_ref ibias vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
* The metal-1 strap keeps ibias and vbn separate nets; no DC current flows in it.
r_strap ibias vbn sky130_fd_pr__res_generic_m1 w=0.14 l=0.56

* vbp leg, 500 nA
* same device as xn_ref
xn_vbp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
* five units of 100 nA, gm/ID 18, pfet_01v8_lvt L=4 tt table (ID/W 7.9e-9)
xp_vbp1 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98
xp_vbp2 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98
xp_vbp3 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98
xp_vbp4 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98
xp_vbp5 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98

* vcm replica
* one 100 nA unit
xp_vcm vcm vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98
* 100 nA at ID/W 8.9e-9 (gm/ID 15), pfet_01v8_lvt L=16 tt table. This is 1/4 of the
* pair density. 1/8 would cost the pair its ff_hot margin, and the tail keeps 0.24 V at ss_cold.
xp_rep vss vss vcm vcm sky130_fd_pr__pfet_01v8_lvt w=11.2 l=16 as=3.248 ad=3.248 ps=22.98 pd=22.98

* vcas leg
* 0.4 of a vbp unit, 40 nA
xp_cas vcas vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5.08 l=4 as=1.4732 ad=1.4732 ps=10.74 pd=10.74
* Six L=16 devices in series make one L=96 diode. At 40 nA it sits at gm/ID 7
* (ID/W 5.7e-7 at L=16 equivalent, nfet_01v8 tt table), about 0.3 V above the cascodes' VGS.
xn_cas1 vcas vcas c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_cas2 c1 vcas c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_cas3 c2 vcas c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_cas4 c3 vcas c4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_cas5 c4 vcas c5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_cas6 c5 vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends bias
