loop: whole front end on transistors from a supply ramp, DC input {vin}
.include $ROOT/circuits/frontend.spice

* clock k rises at tclock0 + k tclk; clocks settle .. settle+255 are counted
.param tclk = 1.953125u
.param tramp = 10u
.param tclock0 = 12u
* The pull-in takes up to 120 clocks (ss_cold, phaselock bench on commit 926dfef),
* so the settle covers it and the 8 clocks that the post script checks before the count.
.param settle = 136
.param counted = 256
.param tend = {tclock0 + (settle + counted + 0.5)*tclk}

* supply ramp, no operating point; ibias is drawn from the same supply
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
ranalog vdd vdda 10
rlogic vdd vddd 10
ibias vdd ibias pwl(0 0 {tramp} 500n)

* the bench's own logic supply for loads, not counted
vbench vbench 0 pwl(0 0 {tramp} {vdd})

* floating source through 10 kohm a side
vsignal sigp sign {vin}
rsourcep sigp inp 10k
rsourcen sign inn 10k

* CLK 512 kHz and CHOP toggling on CLK falling edges every 8 clocks, straight from
* sources with 5 ns edges; the retimer buffers them
vclock clk 0 pulse(0 {vdd} {tclock0} 5n 5n {tclk/2-5n} {tclk})
vchop chop 0 pulse(0 {vdd} {tclock0+tclk/2} 5n 5n {8*tclk-5n} {16*tclk})
vtest testen 0 0
vcode tcode 0 0

xdut inp inn clk chop ibias testen tcode dout togglep togglen vdda vddd 0 frontend

* next stages: the capture flop's D pin on DOUT, the test-mode counter's inputs on the toggles
* An inverter stands in for the capture flop, whose clock pin on the 5 ns CLK source cost
* about 40 timepoints a clock for a figure no row reads.
xcapture dout 0 0 vbench vbench captured sky130_fd_sc_hd__inv_1
xloadp togglep 0 0 vbench vbench togglepload sky130_fd_sc_hd__inv_1
xloadn togglen 0 0 vbench vbench togglenload sky130_fd_sc_hd__inv_1

* Solver settings for the kit flops: see the flop bench and doc/simulation.rst.
.options method=trap reltol=1e-4 chgtol=1e-16 klu bypass=1
.tran 20n {tend} 0 100n uic
.csparam vin={vin}
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam tclock0={tclock0}
.csparam settle={settle}
.csparam counted={counted}
.csparam tend={tend}

.save v(clk) v(dout) v(togglep) v(togglen) v(xdut.pulsep) v(xdut.pulsen) v(xdut.vtune) v(xdut.outp) v(xdut.outn) i(vsupply)

.control
run

* waveforms for loop_post.py, which counts pulses, toggles, bits and the mean phase
echo "vin $&vin vdd $&vdd tclk $&tclk tclock0 $&tclock0 settle $&settle counted $&counted" > loop_settings.txt
set wr_singlescale
set wr_vecnames
wrdata loop_waves.txt v(clk) v(dout) v(togglep) v(togglen) v(xdut.pulsep) v(xdut.pulsen) v(xdut.vtune) v(xdut.outp) v(xdut.outn)

* power from the supply, ibias included, over the counted clocks
let tcount = tclock0 + settle*tclk
meas tran isupply avg i(vsupply) from=$&tcount to=$&tend
let power_uw = -isupply*vdd*1e6
echo "power_uw = $&power_uw"
.endc
.end
