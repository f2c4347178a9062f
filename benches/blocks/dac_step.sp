dac_step block run: oscillator current after unit B is steered from sumn to sump

* supplies and bias
vsupply vdd 0 {vdd}
ranalog vdd vdda 10
ibias vdda ibias 500n
xbias ibias vbp vbn vcas vcm vdda 0 bias

* shorted floating input through the source network, CHOP low, lock sinks off
vsource sp sn 0
rsourcep sp inp 10k
rsourcen sn inn 10k
vchop chop 0 0
vchopb chopb 0 {vdd}
vtune vtune 0 0
xgm inp inn vcm chop chopb vbp vbn vcas vtune sump sumn outp outn vdda 0 gm_stage

* unit A on sump throughout, unit B stepped to sump at 1 us with a 0.1 ns logic edge
vunita unita 0 {vdd}
vunitb unitb 0 pwl(0 0 1u 0 {1u+0.1n} {vdd})
xdac sump sumn unita unitb vbn vdda 0 dac

* timing nodes at mid-ramp through ammeters
vramp vdda ramp 0.5
vtp ramp outp 0
vtn ramp outn 0

.control
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
option numdgt=10
save i(vtp) i(vtn) v(unitb)
tran 1n 4u 0 2n
wrdata dac_step.txt i(vtp) i(vtn)
.endc
.end
