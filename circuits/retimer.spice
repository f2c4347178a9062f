* retimer: toggles, sampling flops, DOUT, test mux and RZ steering, kit cells only
.subckt retimer pulsep pulsen clk chop testen tcode dout unita unitb chopx chopbx togglep togglen vddd vss

* toggle flops, one edge a reset pulse
xtogp pulsep togglepb vss vss vddd vddd togglep togglepb sky130_fd_sc_hd__dfxbp_1
xtogn pulsen togglenb vss vss vddd vddd togglen togglenb sky130_fd_sc_hd__dfxbp_1

* sampling on CLK rising
xsamp clk togglep vss vss vddd vddd sampledp sky130_fd_sc_hd__dfxtp_1
xsamn clk togglen vss vss vddd vddd sampledn sky130_fd_sc_hd__dfxtp_1
xdout sampledp sampledn vss vss vddd vddd dout sky130_fd_sc_hd__xor2_1

* CHOP retimed to CLK rising, so that the output chopper never swaps
* while a DAC pulse is still settling at the sum nodes
xchop clk chop vss vss vddd vddd chopr choprb sky130_fd_sc_hd__dfxbp_1
xchopx chopr vss vss vddd vddd chopx sky130_fd_sc_hd__buf_2
xchopbx choprb vss vss vddd vddd chopbx sky130_fd_sc_hd__buf_2

* test mux and steering polarity
xmux dout tcode testen vss vss vddd vddd data sky130_fd_sc_hd__mux2_1
xsteer data chopr vss vss vddd vddd steer sky130_fd_sc_hd__xor2_1

* RZ gating: in the zero half unit A goes to sump and unit B to sumn;
* test mode bypasses it so the code step is the full I_D
xen clk testen vss vss vddd vddd active sky130_fd_sc_hd__or2_1
xunita steer active vss vss vddd vddd unita sky130_fd_sc_hd__or2b_1
xunitb steer active vss vss vddd vddd unitb sky130_fd_sc_hd__and2_1
.ends retimer
