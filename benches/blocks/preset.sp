preset block run: vtune at the end of a 10 us supply ramp, detectors idle

* supply and ibias ramp together from zero, no operating point, as in the loop bench
vsupply vdd 0 pwl(0 0 10u {vdd})
ranalog vdd vdda 10
ibias vdd ibias pwl(0 0 10u 500n)
xbias ibias vbp vbn vcas vcm vdda 0 bias

* phase lock with its detector outputs low, run mode
xlock 0 0 0 0 0 vbn vbp vtune vdda 0 phase_lock

* gm_stage for the lock sinks' gates on vtune, timing nodes on vdda
vsource sp sn 0
rsourcep sp inp 10k
rsourcen sn inn 10k
vchopb chopb 0 pwl(0 0 10u {vdd})
xgm inp inn vcm 0 chopb vbp vbn vcas vtune sump sumn vdda vdda vdda 0 gm_stage

.control
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vtune) v(vdda)
tran 10n 10u 0 50n uic
wrdata preset.txt v(vtune) v(vdda)
.endc
.end
