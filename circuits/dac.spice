* Return-to-zero current DAC, two steered 106 nA sinks
.subckt dac sump sumn unita unitb vbn vdda vss

* complementary steering gates
xi_a_p unita_b unita vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi_a_n unita_b unita vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi_b_p unitb_b unitb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi_b_n unitb_b unitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* unit A sink
* W/L 0.95/128 as eight L=16 devices in series (122 um^2) gives 106 nA at the vbn
* density of 1.45e-5 A per square, gm/ID 4.9, nfet_01v8 L=16 tt table. Two units make
* I_D = 2 gm x 20 mV at the stage's gm of 5.05 uS, plus 6 % for the charge that the
* sum-node pole and the comparator dead time take from each RZ pulse (loop bench, tt).
xn_a1 ta vbn a1 vss sky130_fd_pr__nfet_01v8 w=0.95 l=16 as=0.2755 ad=0.2755 ps=2.48 pd=2.48
xn_a2 a1 vbn a2 vss sky130_fd_pr__nfet_01v8 w=0.95 l=16 as=0.2755 ad=0.2755 ps=2.48 pd=2.48
xn_a3 a2 vbn a3 vss sky130_fd_pr__nfet_01v8 w=0.95 l=16 as=0.2755 ad=0.2755 ps=2.48 pd=2.48
xn_a4 a3 vbn a4 vss sky130_fd_pr__nfet_01v8 w=0.95 l=16 as=0.2755 ad=0.2755 ps=2.48 pd=2.48
xn_a5 a4 vbn a5 vss sky130_fd_pr__nfet_01v8 w=0.95 l=16 as=0.2755 ad=0.2755 ps=2.48 pd=2.48
xn_a6 a5 vbn a6 vss sky130_fd_pr__nfet_01v8 w=0.95 l=16 as=0.2755 ad=0.2755 ps=2.48 pd=2.48
xn_a7 a6 vbn a7 vss sky130_fd_pr__nfet_01v8 w=0.95 l=16 as=0.2755 ad=0.2755 ps=2.48 pd=2.48
xn_a8 a7 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=16 as=0.2755 ad=0.2755 ps=2.48 pd=2.48

* unit B sink, same as A
xn_b1 tb vbn b1 vss sky130_fd_pr__nfet_01v8 w=0.95 l=16 as=0.2755 ad=0.2755 ps=2.48 pd=2.48
xn_b2 b1 vbn b2 vss sky130_fd_pr__nfet_01v8 w=0.95 l=16 as=0.2755 ad=0.2755 ps=2.48 pd=2.48
xn_b3 b2 vbn b3 vss sky130_fd_pr__nfet_01v8 w=0.95 l=16 as=0.2755 ad=0.2755 ps=2.48 pd=2.48
xn_b4 b3 vbn b4 vss sky130_fd_pr__nfet_01v8 w=0.95 l=16 as=0.2755 ad=0.2755 ps=2.48 pd=2.48
xn_b5 b4 vbn b5 vss sky130_fd_pr__nfet_01v8 w=0.95 l=16 as=0.2755 ad=0.2755 ps=2.48 pd=2.48
xn_b6 b5 vbn b6 vss sky130_fd_pr__nfet_01v8 w=0.95 l=16 as=0.2755 ad=0.2755 ps=2.48 pd=2.48
xn_b7 b6 vbn b7 vss sky130_fd_pr__nfet_01v8 w=0.95 l=16 as=0.2755 ad=0.2755 ps=2.48 pd=2.48
xn_b8 b7 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=16 as=0.2755 ad=0.2755 ps=2.48 pd=2.48

* steering switches
xs_a_p sump unita ta vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs_a_n sumn unita_b ta vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs_b_p sump unitb tb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs_b_n sumn unitb_b tb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends dac
