phaselock: pull-in of the common-mode phase lock from a supply ramp, then a step in the common current
.include $ROOT/circuits/frontend.spice

* clock k rises at tclock0 + k tclk; the step comes at clock stepclock
.param tclk = 1.953125u
.param tramp = 10u
.param tclock0 = 12u
.param stepclock = 160
.param after = 48
.param tstep = {tclock0 + (stepclock + 0.75)*tclk}
.param tend = {tclock0 + (stepclock + after + 0.5)*tclk}
* 5 % of the 0.65 uA oscillator current, added to both oscillators
.param istep = 32.5n

vsupply vdd 0 pwl(0 0 {tramp} {vdd})
ranalog vdd vdda 10
rlogic vdd vddd 10
ibias vdd ibias pwl(0 0 {tramp} 500n)
vbench vbench 0 pwl(0 0 {tramp} {vdd})

* zero input through 10 kohm a side
vsignal sigp sign 0
rsourcep sigp inp 10k
rsourcen sign inn 10k

vclock clk 0 pulse(0 {vdd} {tclock0} 5n 5n {tclk/2-5n} {tclk})
vchop chop 0 pulse(0 {vdd} {tclock0+tclk/2} 5n 5n {8*tclk-5n} {16*tclk})
vtest testen 0 0
vcode tcode 0 0

xdut inp inn clk chop ibias testen tcode dout togglep togglen vdda vddd 0 frontend

* the common-current step, sunk from both timing nodes with a 50 ns edge
istepp xdut.outp 0 pwl(0 0 {tstep} 0 {tstep+50n} {istep})
istepn xdut.outn 0 pwl(0 0 {tstep} 0 {tstep+50n} {istep})

xcapture clk dout 0 0 vbench vbench captured sky130_fd_sc_hd__dfxtp_1
xloadp togglep 0 0 vbench vbench togglepload sky130_fd_sc_hd__inv_1
xloadn togglen 0 0 vbench vbench togglenload sky130_fd_sc_hd__inv_1

* Solver settings for the kit flops, the same as the loop's (doc/simulation.rst)
.options method=gear reltol=1e-4 chgtol=1e-16 klu bypass=1
.tran 20n {tend} 0 100n uic
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam tramp={tramp}
.csparam tclock0={tclock0}
.csparam stepclock={stepclock}
.csparam after={after}
.save v(clk) v(xdut.pulsep) v(xdut.pulsen) v(togglep) v(togglen) v(xdut.vtune) v(xdut.outp) v(xdut.outn)

.control
run
echo "vdd $&vdd tclk $&tclk tramp $&tramp tclock0 $&tclock0 stepclock $&stepclock after $&after" > phaselock_settings.txt
set wr_singlescale
set wr_vecnames
wrdata phaselock_waves.txt v(clk) v(xdut.pulsep) v(xdut.pulsen) v(togglep) v(togglen) v(xdut.vtune) v(xdut.outp) v(xdut.outn)
.endc
.end
