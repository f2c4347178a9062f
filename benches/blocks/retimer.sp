retimer block run: DAC steering delays and the phase detector's clear pulse

* Clock k rises at tclock0 + k tclk. Oscillator P pulses 310 ns after every CLK falling edge,
* the lock's phase, so togglep and DOUT alternate and the data halves steer both ways.
* N never pulses, which leaves its detector set.
.param tclk = 1.953125u
.param tclock0 = 1u
.param clocks = 4
.param tpulse = {tclock0 + tclk/2 + 310n}
.param tend = {tclock0 + clocks*tclk}
.csparam tclk = {tclk}
.csparam tclock0 = {tclock0}
.csparam clocks = {clocks}
.csparam tend = {tend}

* supplies and bias
vsupply vdd 0 {vdd}
ranalog vdd vdda 10
rlogic vdd vddd 10
ibias vdda ibias 500n
xbias ibias vbp vbn vcas vcm vdda 0 bias

* CLK with 5 ns edges, CHOP held low, test mode off
vclock clk 0 pulse(0 {vdd} {tclock0} 5n 5n {tclk/2-5n} {tclk})
vchop chop 0 0
vtest testen 0 0
vcode tcode 0 0

* oscillator pulses, 10 ns wide with 0.1 ns edges
vpulsep pulsep 0 pulse(0 {vdd} {tpulse} 0.1n 0.1n 10n {tclk})
vpulsen pulsen 0 0

xretimer pulsep pulsen clk chop testen tcode dout unita unitb chopx chopbx upp dnp upn dnn togglep togglen vddd 0 retimer

* DAC into sum nodes held near their level through ammeters
xdac sump sumn unita unitb vbn vdda 0 dac
vsump sump 0 0.6
vsumn sumn 0 0.6

.control
option method=gear reltol=1e-4 chgtol=1e-16
set wr_singlescale
set wr_vecnames
option numdgt=10
echo "tclk $&tclk tclock0 $&tclock0 clocks $&clocks" > retimer_settings.txt
save v(clk) v(unita) v(unitb) v(upp) v(dnp) v(xretimer.resetp) i(vsump) i(vsumn)
tran 0.1n $&tend 0 2n
wrdata retimer_waves.txt v(clk) v(unita) v(unitb) v(upp) v(dnp) v(xretimer.resetp) i(vsump) i(vsumn)
.endc
.end
