* Common-mode phase lock: two charge pumps, the lock-point offset and the loop filter
.subckt phase_lock upp dnp upn dnn testen vbn vbp vtune vdda vss

* pump reference, I_cp = 12 nA
* 0.12 of a vbp unit (pfet_01v8_lvt W=12.7 L=4 at 100 nA)
xp_ref nref vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.52 l=4 as=0.4408 ad=0.4408 ps=3.62 pd=3.62
* NMOS diode of the pump mirror; L=8 keeps the DN sinks' match to the UP sources under 2 %
xn_ref nref nref vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=8 as=0.3799 ad=0.3799 ps=3.2 pd=3.2
* test mode pulls the mirror gate to vss, so the DN sinks and the offset carry nothing and vtune holds
xn_hold nref testen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* UP sources, 12 nA each, straight from vbp like the reference
xp_upp supp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.52 l=4 as=0.4408 ad=0.4408 ps=3.62 pd=3.62
xp_upn supn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.52 l=4 as=0.4408 ad=0.4408 ps=3.62 pd=3.62

* DN sinks, 12 nA each, the reference diode repeated
xn_dnp sdnp nref vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=8 as=0.3799 ad=0.3799 ps=3.2 pd=3.2
xn_dnn sdnn nref vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=8 as=0.3799 ad=0.3799 ps=3.2 pd=3.2

* pump switches, small for the least charge injection
* The UP switches are nfet_01v8_lvt: their source sits at vtune, up to 1.1 V, and they still
* get 0.5 V of gate drive at ss_cold. The DN switches see vtune only on their drain, so they
* are nfet_01v8 with L=2, which keeps their leakage down.
xs_upp vtune upp supp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs_upn vtune upn supn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs_dnp vtune dnp sdnp vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs_dnn vtune dnn sdnn vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* lock-point offset, about 0.25 I_cp = 3.0 nA (0.348 at L=8 scaled by length), always on outside test mode
* Locked to CLK falling alone the mean phase would sit at c = 0.5. This sink asks each clock
* for about 0.32 T of net UP from the two pumps, which moves the lock point to c = 0.34. At
* L=8 the W=0.42 sink carried 0.348 of the diode's current (narrow width) and the locked run
* at tt settled at c = 0.281, so L=11 (c = 0.312 at tt).
* A switch on run opens it in hold.
xs_offset vtune run offset vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_offset offset nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* hold pull-ups: in test mode the nodes under the DN and offset switches go to vdda, so each
* switch is held off by -vtune of gate drive. At VGS = 0 they leaked 0.6 pA each at ff_hot.
xp_holdp sdnp run vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_holdn sdnn run vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_holdo offset run vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* run = not testen, for the offset switch and the hold pull-ups
xp_run run testen vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_run run testen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* loop filter: R in series with C1; the lock sinks' gates (0.9 pF) are C2
* Kv is about 4.5 MHz/V at tt (measured in the loop). With 2 x 12 nA a cycle of mean phase
* and R = 1 Mohm the loop crosses over at 1.1e5 rad/s (0.2 rad a clock), C1 = 24 pF puts the
* zero 2.6 times lower, and the gate capacitance puts the third pole 10 times higher.
* 1.0 Mohm: 2000 ohm/sq, weff 0.271 um at w=0.35, so l=135.6 um
xr_zero vtune filter vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
* C1 is split six units to vdda and seven to vss, so the supply ramp presets the filter to
* 0.46 vdd, near the lock point, and the pull-in starts close.
xc1a1 filter vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1a2 filter vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1a3 filter vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1a4 filter vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1a5 filter vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1a6 filter vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1b1 filter vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1b2 filter vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1b3 filter vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1b4 filter vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1b5 filter vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1b6 filter vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1b7 filter vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends phase_lock
