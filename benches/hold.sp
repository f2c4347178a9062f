hold: vtune's leakage with the pump in hold (TESTEN high), as droop of f0 over two 1024-clock windows
.include $ROOT/circuits/frontend.spice

* vtune is held by a source near its tt lock value; the current it supplies is the leakage
.param vhold = {0.48*vdd}
.param tclk = 1.953125u

vsupply vdd 0 {vdd}
ranalog vdd vdda 10
rlogic vdd vddd 10
ibias vdda ibias 500n
rsourcep 0 inp 10k
rsourcen 0 inn 10k

xbias ibias vbp vbn vcas vcm vdda 0 bias
xgm inp inn vcm 0 vddd vbp vbn vcas vtune sump sumn outp outn vdda 0 gm_stage
xlock 0 0 0 0 vddd vbn vbp vtune vdda 0 phase_lock
xdac sump sumn vddd 0 vbn vdda 0 dac

* timing nodes at mid-ramp through ammeters
vosc outp ramp 0
vosn outn ramp 0
vramp ramp 0 {vdd-0.45}
vtune vtune 0 dc {vhold} ac 1

* ngspice's default gmin alone would leak about 1 pA a volt at each junction
.options gmin=1e-15
.csparam tclk={tclk}

.control
op
let leakage = -i(vtune)
let oscillator = -i(vosc)
* vectors die with their plot, so the results travel as variables
set leakage = "$&leakage"
set oscillator = "$&oscillator"

ac lin 1 100 100
let capacitance = imag(-i(vtune))/(2*pi*100)
* the lock sinks' transconductance into one oscillator, at 100 Hz
let gm_lock = abs(real(i(vosc)))
let droop_v = abs($leakage)*2048*tclk/capacitance
let droop_pct = 100*droop_v*gm_lock/$oscillator
let leakage_pa = $leakage*1e12
let vtune_pf = capacitance*1e12
echo "leakage_pa = $&leakage_pa"
echo "vtune_pf = $&vtune_pf"
echo "droop_pct = $&droop_pct"
.endc
.end
