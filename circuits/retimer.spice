* retimer: toggles, sampling flops, DOUT, test mux, RZ steering and the phase detector, kit cells only
.subckt retimer pulsep pulsen clk chop testen tcode dout unita unitb chopx chopbx upp dnp upn dnn togglep togglen vddd vss

* input buffers
* CLK and CHOP arrive with 5 ns edges, and the kit flops want 1.5 ns at most on their clocks.
* clkbuf_4 drives the seven flops on clki.
xclkin clk vss vss vddd vddd clki sky130_fd_sc_hd__clkbuf_4
xchopin chop vss vss vddd vddd chopi sky130_fd_sc_hd__buf_1

* toggle flops, one edge a reset pulse
xtogp pulsep togglepb vss vss vddd vddd togglep togglepb sky130_fd_sc_hd__dfxbp_1
xtogn pulsen togglenb vss vss vddd vddd togglen togglenb sky130_fd_sc_hd__dfxbp_1

* sampling on CLK rising
xsamp clki togglep vss vss vddd vddd sampledp sky130_fd_sc_hd__dfxtp_1
xsamn clki togglen vss vss vddd vddd sampledn sky130_fd_sc_hd__dfxtp_1
xdout sampledp sampledn vss vss vddd vddd dout sky130_fd_sc_hd__xor2_1

* CHOP retimed to CLK rising, so that the output chopper never swaps
* while a DAC pulse is still settling at the sum nodes
xchop clki chopi vss vss vddd vddd chopr choprb sky130_fd_sc_hd__dfxbp_1
xchopx chopr vss vss vddd vddd chopx sky130_fd_sc_hd__buf_2
xchopbx choprb vss vss vddd vddd chopbx sky130_fd_sc_hd__buf_2

* test mux and steering polarity
xmux dout tcode testen vss vss vddd vddd data sky130_fd_sc_hd__mux2_1
xsteer data chopr vss vss vddd vddd steer sky130_fd_sc_hd__xor2_1

* RZ enable from a flop on CLK
* The flop's reset follows CLK, so the enable falls with CLK. Its clock comes four
* delay buffers late, which meets the reset's recovery time and lets the new steering
* (flop, XOR, mux, XOR) settle before the data half starts.
xendly1 clki vss vss vddd vddd clkd1 sky130_fd_sc_hd__clkbuf_1
xendly2 clkd1 vss vss vddd vddd clkd2 sky130_fd_sc_hd__clkbuf_1
xendly3 clkd2 vss vss vddd vddd clkd3 sky130_fd_sc_hd__clkbuf_1
xendly4 clkd3 vss vss vddd vddd clkd4 sky130_fd_sc_hd__clkbuf_1
xenable clkd4 vddd clki vss vss vddd vddd enabled sky130_fd_sc_hd__dfrtp_1

* RZ gating: in the zero half unit A goes to sump and unit B to sumn;
* test mode bypasses it so the code step is the full I_D
xen enabled testen vss vss vddd vddd active sky130_fd_sc_hd__or2_1
xunita steer active vss vss vddd vddd unita sky130_fd_sc_hd__or2b_1
xunitb steer active vss vss vddd vddd unitb sky130_fd_sc_hd__and2_1

* phase-frequency detectors, one an oscillator, against CLK falling
* UP starts at CLK falling and DN at the oscillator's pulse; both clear once both are
* set. TESTEN holds both detectors cleared, so the pump is off in test mode.
xupp clki vddd resetp vss vss vddd vddd upp sky130_fd_sc_hd__dfrtn_1
xdnp pulsep vddd resetp vss vss vddd vddd dnp sky130_fd_sc_hd__dfrtp_1
xresetp upp dnp testen vss vss vddd vddd resetp sky130_fd_sc_hd__a21oi_1
xupn clki vddd resetn vss vss vddd vddd upn sky130_fd_sc_hd__dfrtn_1
xdnn pulsen vddd resetn vss vss vddd vddd dnn sky130_fd_sc_hd__dfrtp_1
xresetn upn dnn testen vss vss vddd vddd resetn sky130_fd_sc_hd__a21oi_1
.ends retimer
