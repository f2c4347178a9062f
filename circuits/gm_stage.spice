* Chopped PMOS-input transconductor with demodulating mirrors
.subckt gm_stage inp inn vcm chop chopb vbp vbn vcas vtune sump sumn outp outn vdda vss

* input bias resistors
* 2.0 Mohm each: 2000 ohm/sq, weff 0.271 um at w=0.35, so l=271.3 um
xr_inp inp vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=271.3
xr_inn inn vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=271.3

* input chopper
* minimum switches for least charge injection; overdrive 0.19 V at vcm, ss_cold
xs_in1 inn chopb gp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs_in2 inp chopb gn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs_in3 inp chop gp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs_in4 inn chop gn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* tail, ten 100 nA units
* gm/ID 18 (VDSsat 0.11 V), pfet_01v8_lvt L=4 tt table, ID/W 7.9e-9
xp_tail1 cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98
xp_tail2 cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98
xp_tail3 cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98
xp_tail4 cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98
xp_tail5 cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98
xp_tail6 cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98
xp_tail7 cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98
xp_tail8 cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98
xp_tail9 cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98
xp_tail10 cs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.7 l=4 as=3.683 ad=3.683 ps=25.98 pd=25.98

* input pair, wells on the common source
* 0.5 uA at gm/ID 10.2, pfet_01v8_lvt L=16 tt table (ID/W 3.6e-8); 224 um^2 a device.
* Wider than gm/ID 8 so that the mirrors and bleed stay inside the noise row at ff_hot.
xp_inp sump gp cs cs sky130_fd_pr__pfet_01v8_lvt w=14 l=16 as=4.06 ad=4.06 ps=28.58 pd=28.58
xp_inn sumn gn cs cs sky130_fd_pr__pfet_01v8_lvt w=14 l=16 as=4.06 ad=4.06 ps=28.58 pd=28.58

* mirror diodes and bleed sinks
* 0.26 uA at gm/ID 10, nfet_01v8_lvt L=16. A narrower diode raises the sum nodes and costs
* the pair its ff_hot margin in a data half at full scale; a wider one adds thermal noise.
xn_dio_p sump sump vss vss sky130_fd_pr__nfet_01v8_lvt w=1.05 l=16 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
xn_dio_n sumn sumn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.05 l=16 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
* bleed sinks, two strings of seven vbn unit devices (W/L 2/7 of the vbn diode's), 140 nA.
* Kept under 0.16 uA so that the DAC-side diode holds 50 nA in a data half at 20 mV, ss_cold.
xn_bleed_p1 sump vbn bpa1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_p2 bpa1 vbn bpa2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_p3 bpa2 vbn bpa3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_p4 bpa3 vbn bpa4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_p5 bpa4 vbn bpa5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_p6 bpa5 vbn bpa6 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_p7 bpa6 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_p8 sump vbn bpb1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_p9 bpb1 vbn bpb2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_p10 bpb2 vbn bpb3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_p11 bpb3 vbn bpb4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_p12 bpb4 vbn bpb5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_p13 bpb5 vbn bpb6 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_p14 bpb6 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_n1 sumn vbn bna1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_n2 bna1 vbn bna2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_n3 bna2 vbn bna3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_n4 bna3 vbn bna4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_n5 bna4 vbn bna5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_n6 bna5 vbn bna6 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_n7 bna6 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_n8 sumn vbn bnb1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_n9 bnb1 vbn bnb2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_n10 bnb2 vbn bnb3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_n11 bnb3 vbn bnb4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_n12 bnb4 vbn bnb5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_n13 bnb5 vbn bnb6 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_bleed_n14 bnb6 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68

* mirror outputs, 1:1
xn_out_p dp sump vss vss sky130_fd_pr__nfet_01v8_lvt w=1.05 l=16 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
xn_out_n dn sumn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.05 l=16 as=0.3045 ad=0.3045 ps=2.68 pd=2.68

* lock sinks, the phase lock's common current
* Three strings of two vbn unit devices each (W/L 1.5 units). One unit reaches only 0.60 uA
* at vtune = 1.0 V at ss_cold; this gives 0.8 uA by 0.98 V there and 0.2 uA above 0.69 V at
* ff_hot. A wider sink would raise their thermal noise, which the kit models with a gamma
* near 2; six units of area keep their chopped 1/f small.
xn_lock_p1 dp vtune lpa1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_lock_p2 lpa1 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_lock_p3 dp vtune lpb1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_lock_p4 lpb1 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_lock_p5 dp vtune lpc1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_lock_p6 lpc1 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_lock_n1 dn vtune lna1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_lock_n2 lna1 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_lock_n3 dn vtune lnb1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_lock_n4 lnb1 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_lock_n5 dn vtune lnc1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_lock_n6 lnc1 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68

* output chopper under the cascodes
* minimum switches for least charge injection; at 1.1 uA they drop under 4 mV (ss_cold)
xs_out1 dp chopb cp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs_out2 dn chopb cn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs_out3 dp chop cn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs_out4 dn chop cp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* cascodes
* up to 1.1 uA a side (mirror output and lock sink), 0.52 uA/um at W=2.1, nfet_01v8_lvt L=1
xn_cas_p outp vcas cp vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=1 as=0.609 ad=0.609 ps=4.78 pd=4.78
xn_cas_n outn vcas cn vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=1 as=0.609 ad=0.609 ps=4.78 pd=4.78

.ends gm_stage
