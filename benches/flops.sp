flops: the retimer's kit flops against the oscillator pulses, open loop
.include $ROOT/circuits/frontend.spice

.param tclk = 1.953125u
.param tramp = 2u
.param tclock0 = 4u
.param tend = {tclock0 + 60*tclk}

* supply ramp, no operating point
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
ranalog vdd vdda 10
rlogic vdd vddd 10
ibias vdd ibias pwl(0 0 {tramp} 500n)

* +5 mV through 10 kohm a side, so P and N run 4 % apart and slide past CLK and each other
vsignal sigp sign 5m
rsourcep sigp inp 10k
rsourcen sign inn 10k

* vtune held near the lock's tt value instead of the phase lock, so the loop stays open
vtune vtune 0 pwl(0 0 {tramp} {0.48*vdd})

vclock clk 0 pulse(0 {vdd} {tclock0} 5n 5n {tclk/2-5n} {tclk})
vchop chop 0 pulse(0 {vdd} {tclock0+tclk/2} 5n 5n {8*tclk-5n} {16*tclk})
vtest testen 0 0
vcode tcode 0 0

xbias ibias vbp vbn vcas vcm vdda 0 bias
xgm inp inn vcm chopx chopbx vbp vbn vcas vtune sump sumn outp outn vdda 0 gm_stage
xcore outp outn pulsep pulsen vbn vdda 0 oscillator_pair
xretimer pulsep pulsen clk chop testen tcode dout unita unitb chopx chopbx upp dnp upn dnn togglep togglen vddd 0 retimer

* The DAC is held in its zero state by the bench, so there is no feedback. The retimer's
* steering outputs and the detector outputs see the gate loads of the DAC and pump switches.
vzeroa zeroa 0 {vdd}
vzerob zerob 0 0
xdac sump sumn zeroa zerob vbn vdda 0 dac
cunita unita 0 2f
cunitb unitb 0 2f
cupp upp 0 1f
cdnp dnp 0 1f
cupn upn 0 1f
cdnn dnn 0 1f

* Solver settings for the kit flops, the same as the loop's (doc/simulation.rst)
.options method=trap reltol=1e-4 chgtol=1e-16 klu bypass=1
.tran 20n {tend} 0 100n uic
.csparam vdd={vdd}
.csparam tclock0={tclock0}
.csparam tend={tend}
.save v(pulsep) v(pulsen) v(togglep) v(togglen) v(xretimer.upp) v(xretimer.dnp)

.control
run
echo "vdd $&vdd tclock0 $&tclock0 tend $&tend" > flops_settings.txt
set wr_singlescale
set wr_vecnames
wrdata flops_waves.txt v(pulsep) v(pulsen) v(togglep) v(togglen)
.endc
.end
