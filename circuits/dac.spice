* Return-to-zero current DAC, two steered sinks of the vbn unit device
.subckt dac sump sumn unita unitb vbn vdda vss

* complementary steering gates
xi_a_p unita_b unita vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi_a_n unita_b unita vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi_b_p unitb_b unitb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi_b_n unitb_b unitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* unit A sink
* Two strings of nine vbn unit devices (W=0.55 L=16), W/L 2/9 of the vbn diode's, so 2/9 of
* ibias: 107.5 nA at tt. The strings are built from the diode's own device so that the DAC
* current follows ibias at every corner. Two units make I_D = 2 gm x 20 mV at the stage's
* gm of 5.05 uS, plus about 6 % for the charge that the sum-node pole and the comparator
* dead time take from each RZ pulse (loop bench, tt).
xn_a1 ta vbn aa1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_a2 aa1 vbn aa2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_a3 aa2 vbn aa3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_a4 aa3 vbn aa4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_a5 aa4 vbn aa5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_a6 aa5 vbn aa6 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_a7 aa6 vbn aa7 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_a8 aa7 vbn aa8 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_a9 aa8 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_a10 ta vbn ab1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_a11 ab1 vbn ab2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_a12 ab2 vbn ab3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_a13 ab3 vbn ab4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_a14 ab4 vbn ab5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_a15 ab5 vbn ab6 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_a16 ab6 vbn ab7 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_a17 ab7 vbn ab8 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_a18 ab8 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68

* unit B sink, same as A
xn_b1 tb vbn ba1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_b2 ba1 vbn ba2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_b3 ba2 vbn ba3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_b4 ba3 vbn ba4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_b5 ba4 vbn ba5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_b6 ba5 vbn ba6 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_b7 ba6 vbn ba7 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_b8 ba7 vbn ba8 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_b9 ba8 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_b10 tb vbn bb1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_b11 bb1 vbn bb2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_b12 bb2 vbn bb3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_b13 bb3 vbn bb4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_b14 bb4 vbn bb5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_b15 bb5 vbn bb6 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_b16 bb6 vbn bb7 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_b17 bb7 vbn bb8 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_b18 bb8 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68

* steering switches
xs_a_p sump unita ta vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs_a_n sumn unita_b ta vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs_b_p sump unitb tb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs_b_n sumn unitb_b tb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends dac
