* Current-controlled relaxation oscillator (CCRxO)
.subckt oscillator ctrl pulse vbn vdda vss

* timing capacitor, 20 units of 153 fF
* 3.06 pF holds the DAC's phase step to about 0.07 of a cycle per clock (200 nA for
* 977 ns against C_T times the 0.87 V trip depth), so the loop keeps its lock out to
* 0.75 of full scale. The bottom plate goes to vdda so that supply steps move ctrl
* together with the trip point.
xunit1 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit2 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit3 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit4 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit5 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit6 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit7 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit8 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit9 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit10 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit11 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit12 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit13 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit14 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit15 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit16 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit17 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit18 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit19 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
xunit20 ctrl vdda sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57

* comparator
* trip device, static trip 0.85 V below vdda at 100 nA (tt delay table), at every supply
xtrip trip ctrl vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* starving sink, 100 nA: five vbn diode units (W=0.55 L=16 at 500 nA) in series. The
* 400 ns delay at 0.22 uA (tt table) deepens the trip by only 30 mV, as the ramp runs on.
xstarve1 trip vbn starve1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xstarve2 starve1 vbn starve2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xstarve3 starve2 vbn starve3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xstarve4 starve3 vbn starve4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xstarve5 starve4 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
* latch pull-up, L=0.5 so it beats the sink at once but loses to the clear device
xlatch trip fire vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
* clear device, minimum size and several times the latch pull-up, resets the trip node in under 1 ns
xclear trip clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* full-swing pulse stage, three inverters after the comparator so the clock edge is sharp
* fire and armed are minimum size with light loads
xfirep fire trip vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfiren fire trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xarmedp armed fire vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xarmedn armed fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* reset gate driver, four times minimum for the 8 um switch gate
xgatep resetb armed vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xgaten resetb armed vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
* pulse driver, 2:1 PMOS for even edges into the toggle flop clock
xpulsep pulse resetb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xpulsen pulse resetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* reset switch, returns 3.06 pF to vdda within about 5 ns at tt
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
