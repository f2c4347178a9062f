* Common-mode phase lock: two steered charge pumps, the lock-point offset and the filter
.subckt phase_lock upp dnp upn dnn testen vbn vbp vtune vdda vss

* pump reference, about 20 nA
xp_ref ncas vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.52 l=4 as=0.4408 ad=0.4408 ps=3.62 pd=3.62
* reference diode, three units under a cascode diode
* A unit is a string of two nfet_01v8 W=0.84 L=20 (the kit's longest bin) at about 7 nA, in
* moderate inversion, 34 um^2. Every current of the pumps is a copy of this diode, so UP, DN and
* the offset track one device. A DN sink is ten times the area of the earlier L=8 sinks, which
* holds sigma(c) under 0.01 (doc/phase_lock.rst).
xn_ref1a nref nref ref1m vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_ref1b ref1m nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_ref2a nref nref ref2m vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_ref2b ref2m nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_ref3a nref nref ref3m vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_ref3b ref3m nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* Each branch's cascode holds its units' drains at the diode's, since in moderate inversion
* drain-induced barrier lowering moved the copies by up to 13 % against it without them.
xn_cas_ref ncas ncas nref vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* test mode pulls the reference to vss, so every pump path and the offset carry nothing
xn_hold nref testen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_holdc ncas testen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* UP mirror: three units feed a PMOS diode, copied 1:1 into each UP source
xn_feed1a cfeed nref feed1m vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_feed1b feed1m nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_feed2a cfeed nref feed2m vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_feed2b feed2m nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_feed3a cfeed nref feed3m vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_feed3b feed3m nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_cas_feed pcas ncas cfeed vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* strings of two pfet_01v8_lvt W=6 L=20 at 20 nA, near weak inversion, 240 um^2
* At W=3 the UP cascode ran out of headroom at ss_cold (vdda - vtune = 0.68 V), and two of ten
* mismatch samples lost a third of one UP current.
xp_diodea diodem pref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp_diodeb pref pref diodem vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp_cas_diode pcas pcas pref vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=4 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp_uppa uppm pref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp_uppb cupp pref uppm vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp_cas_upp supp pcas cupp vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=4 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp_upna upnm pref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp_upnb cupn pref upnm vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp_cas_upn supn pcas cupn vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=4 as=1.74 ad=1.74 ps=12.58 pd=12.58

* DN sinks, three units each
xn_dnp1a cdnp nref dnp1m vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_dnp1b dnp1m nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_dnp2a cdnp nref dnp2m vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_dnp2b dnp2m nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_dnp3a cdnp nref dnp3m vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_dnp3b dnp3m nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_cas_dnp sdnp ncas cdnp vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_dnn1a cdnn nref dnn1m vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_dnn1b dnn1m nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_dnn2a cdnn nref dnn2m vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_dnn2b dnn2m nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_dnn3a cdnn nref dnn3m vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_dnn3b dnn3m nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_cas_dnn sdnn ncas cdnn vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* lock-point offset, one unit, a third of a DN sink
* Locked to CLK falling alone the mean phase would sit at c = 0.5. With matched pumps the
* charge balance gives c = 0.5 - I_off/(2 I_DN) = 1/3 (doc/phase_lock.rst).
xn_offseta coffset nref offsetm vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_offsetb offsetm nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_cas_offset offset ncas coffset vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs_offset vtune run offset vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* steering switches, four alike a pump
* The sources never stop. Each is steered either to vtune or to dump, which a follower holds
* at vtune, so the nodes under the switches never swing and share no charge with vtune. Each
* switch turns off as its partner turns on, so the partner takes the other's channel charge.
* nfet_01v8_lvt W=1.26: the UP switch's source sits at vtune, so at ss_cold with vtune at
* 0.94 V and body effect it is in weak inversion. At W=0.42 a switch with a high threshold
* starved its UP source to 11.6 of 17.5 nA in one of ten mismatch samples.
xs_upp vtune upp supp vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xs_uppd dump uppb supp vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xs_dnp vtune dnp sdnp vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xs_dnpd dump dnpb sdnp vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xs_upn vtune upn supn vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xs_upnd dump upnb supn vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xs_dnn vtune dnn sdnn vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xs_dnnd dump dnnb sdnn vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1

* steering complements, minimum inverters
xp_invup uppb upp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_invup uppb upp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_invdp dnpb dnp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_invdp dnpb dnp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_invun upnb upn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_invun upnb upn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_invdn dnnb dnn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_invdn dnnb dnn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* dump follower, a five-transistor amplifier with its output on its inverting input
* Locked, it supplies only the mean of the dump current (the offset current, about 7 nA), but
* while the loop pulls in both UP switches can stay on with both DN sinks drawing from dump, or
* the other way round, so it must source and sink the two DN or UP currents (about 40 nA). A tail
* of two units' worth railed dump during the pull-in at ss_cold, so the tail is eight devices of
* about 13 nA each. The 0.45 pF on dump holds it within about 15 mV of vtune through an UP pulse,
* and its offset of a few mV moves under 0.1 fC a clock.
xn_tail1 dtail nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_tail2 dtail nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_tail3 dtail nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_tail4 dtail nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_tail5 dtail nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_tail6 dtail nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_tail7 dtail nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_tail8 dtail nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn_inp dmir vtune dtail vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn_inn dump dump dtail vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_mir dmir dmir vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_out dump dmir vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xc_dump dump vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* hold pull-ups: in test mode the nodes under every switch go to vdda, so each switch is held
* off by -vtune of gate drive. They are long, because at L=0.15 their own leakage into the UP
* and DN nodes put UP 9 % above DN at ff_hot.
xp_holdup supp run vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_holdun supn run vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_holddp sdnp run vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_holddn sdnn run vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_holdo offset run vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* run = not testen, for the offset switch and the hold pull-ups
xp_run run testen vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_run run testen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* loop filter: R in series with C1; the lock sinks' gates (0.9 pF) are C2
* Kv is about 4.5 MHz/V at tt (measured in the loop). C1 = 16 pF slews about 3 mV a clock
* at 20 nA. R = 1.5 Mohm puts the crossover near 1.6e5 rad/s, the zero four times lower and
* the gate pole 4.5 times higher. With 11 pF the zero sat only 2.7 times lower and vtune
* overshot a current step by 33 % at ff_hot (doc/failures.rst).
* 1.5 Mohm: 2000 ohm/sq, weff 0.271 um at w=0.35, so l=203.3 um
xr_zero vtune filter vss sky130_fd_pr__res_xhigh_po_0p35 l=203.3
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
