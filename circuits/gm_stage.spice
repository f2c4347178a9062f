* Chopped PMOS-input transconductor with demodulating mirrors
.subckt gm_stage inp inn vcm chop chopb vbp vbn vcas vtune sump sumn outp outn vdda vss

* input bias resistors
* 2.0 Mohm each: 2000 ohm/sq, weff 0.271 um at w=0.35, so l=271.3 um
xr_inp inp vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=271.3
xr_inn inn vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=271.3

* input chopper
* minimum switches for least charge injection; overdrive 0.17 V at vcm, ss_cold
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
* 0.21 uA at gm/ID 10, nfet_01v8_lvt L=16 tt table (ID/W 2.5e-7). Kept wide for the
* pair's source-drain margin at ff_hot, since a narrower diode raises the sum nodes.
xn_dio_p sump sump vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_dio_n sumn sumn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* 0.20 uA from vbn: W/L 0.44/32 as two L=16 devices in series, gm/ID 4.9 (vbn density)
xn_bleed_p1 sump vbn bp vss sky130_fd_pr__nfet_01v8 w=0.44 l=16 as=0.1276 ad=0.1276 ps=1.46 pd=1.46
xn_bleed_p2 bp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=16 as=0.1276 ad=0.1276 ps=1.46 pd=1.46
xn_bleed_n1 sumn vbn bn vss sky130_fd_pr__nfet_01v8 w=0.44 l=16 as=0.1276 ad=0.1276 ps=1.46 pd=1.46
xn_bleed_n2 bn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=16 as=0.1276 ad=0.1276 ps=1.46 pd=1.46

* mirror outputs, 1:1
xn_out_p dp sump vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_out_n dn sumn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* lock sinks, the phase lock's common current
* one vbn unit each (W=0.55 L=16, gm/ID 4.9), so they carry 500 nA at vtune = vbn. The low
* gm/ID keeps their thermal noise near 1.4 uVrms input-referred; the chopper takes their 1/f.
xn_lock_p dp vtune vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_lock_n dn vtune vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68

* output chopper under the cascodes
xs_out1 dp chopb cp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs_out2 dn chopb cn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs_out3 dp chop cn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs_out4 dn chop cp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* cascodes
* 0.21 uA at gm/ID 20, nfet_01v8_lvt L=1 tt table (ID/W 5.0e-7)
xn_cas_p outp vcas cp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_cas_n outn vcas cn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends gm_stage
