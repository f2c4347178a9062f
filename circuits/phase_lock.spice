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

* lock-point offset, about 0.2 I_cp from the pump's own mirror, always on outside test mode
* Locked to CLK falling alone the mean phase would sit at c = 0.5. This sink asks each clock
* for net UP from the two pumps, which moves the lock point down towards c = 0.34. The pumps'
* own up/down mismatch adds to it, so the length was set from locked runs: L=8 gave c = 0.281
* at tt, L=11 gave 0.285 to 0.339 over the corners, and L=14 gives 0.298 at ss_cold and 0.373
* at ff_hot, inside the 0.29 to 0.40 that the lock study allows.
* A switch on run opens it in hold.
xs_offset vtune run offset vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_offset offset nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* hold pull-ups: in test mode the nodes under the DN and offset switches go to vdda, so each
* switch is held off by -vtune of gate drive. At VGS = 0 they leaked 0.6 pA each at ff_hot.
xp_holdp sdnp run vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_holdn sdnn run vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_holdo offset run vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* run = not testen, for the offset switch and the hold pull-ups
xp_run run testen vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_run run testen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* loop filter: R in series with C1; the lock sinks' gates (0.9 pF) are C2
* Kv is about 4.5 MHz/V at tt (measured in the loop). The pull-in from the supply preset is
* slew-limited at 2 I_cp / C1, and the lock point spreads over 0.75 to 0.94 V across the
* corners, so C1 is kept to 16 pF, which slews about 3 mV a clock. R = 1.5 Mohm puts the
* crossover near 1.6e5 rad/s, the zero four times lower and the gate pole 4.5 times higher.
* With 11 pF the zero sat only 2.7 times lower and vtune overshot a current step by 33 % at
* ff_hot (doc/failures.rst).
* 1.5 Mohm: 2000 ohm/sq, weff 0.271 um at w=0.35, so l=203.3 um
xr_zero vtune filter vss sky130_fd_pr__res_xhigh_po_0p35 l=203.3
* C1 is split between vdda (four 30 x 30 units) and vss (five 28.5 x 28.5 units), so the supply
* ramp presets the filter to 0.47 vdd, midway between the lock points at ss_cold (0.58 vdd)
* and ff_hot (0.38 vdd).
xc1a1 filter vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1a2 filter vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1a3 filter vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1a4 filter vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1b1 filter vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1b2 filter vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1b3 filter vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1b4 filter vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1b5 filter vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
.ends phase_lock
