* Current-controlled relaxation oscillator (CCRxO)
.subckt oscillator ctrl pulse vbn vdda vss

* timing capacitor, 5 units of 147 fF
* The phase lock sets I_osc = fs C dV, so the count sets the lock current: 5 units plus the
* trip device's gate (about 0.6 pF over the ramp) give f0 = fs at 0.65 uA at tt. The bottom
* plate goes to vdda so that supply steps move ctrl together with the trip point.
xunit1 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit2 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit3 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit4 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit5 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57

* comparator
* trip device, 8 fingers of 16/2 (256 um^2, sigma(Vt) 0.37 mV), trips about 0.88 V below vdda
* at 500 nA at tt. The area is near the best for matching, because the gate charge that moves
* with Vt adds to the timing charge: more area would need fewer MIM units.
xtrip1 tripdrain ctrl vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtrip2 tripdrain ctrl vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtrip3 tripdrain ctrl vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtrip4 tripdrain ctrl vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtrip5 tripdrain ctrl vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtrip6 tripdrain ctrl vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtrip7 tripdrain ctrl vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtrip8 tripdrain ctrl vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
* cascode with its gate on vss, keeps the trip device's drain capacitance off the trip node
xcascode trip vss tripdrain vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* sink, 500 nA: four vbn units, two series pairs in parallel, so sigma(I) is about 0.3 %
xstarve1 trip vbn starve1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xstarve2 starve1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xstarve3 trip vbn starve3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xstarve4 starve3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
* vbn decoupling, 3.3 pF of gate. The sink's gate charge changes by about 25 fC as it leaves
* triode at each trip, and on a bare vbn that kick pulled the other oscillator by up to 0.3 %.
xdecouple1 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

* latch pull-up, L=0.5 so it beats the sink at once but loses to the clear device
xlatch trip fire vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
* clear device, minimum size and several times the latch pull-up, resets the trip node in under 1 ns
xclear trip clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* full-swing pulse stage, three inverters after the comparator so the clock edge is sharp
* fire inverter at W=1, L=1. Its threshold decides when the slowly rising trip node counts as
* tripped, and the kit's Vt spread of a minimum nfet (about 56 mV) moved the period by 0.1 %.
xfirep fire trip vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfiren fire trip vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* armed is minimum size with a light load
xarmedp armed fire vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xarmedn armed fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* reset gate driver, four times minimum for the 8 um switch gate
xgatep resetb armed vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xgaten resetb armed vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
* pulse driver, 2:1 PMOS for even edges into the toggle flop clock
xpulsep pulse resetb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xpulsen pulse resetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* reset switch, returns the timing node to vdda within about 2 ns at tt
xreset ctrl resetb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* reset width delay
* an L=4 inverter into an L=4 load holds the reset on for about 9 ns at tt
xslowp slow resetb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
xslown slow resetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
xloadp slowb slow vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
xloadn slowb slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
* clear driver, minimum size, sharpens the slow edge
xclearp clear slowb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xclearn clear slowb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends oscillator
