pumps block run: pump and offset currents at the lock's vtune, and the loop filter from AC

* vlock, the vtune where the lock sinks give f0 = fs at this corner, comes in as a .param
* ahead of this deck.

* One phase_lock with its detector outputs held static and vtune held at vlock.
.subckt pump vdda vss vbn vbp vtune up_p=0 dn_p=0 up_n=0 dn_n=0
vupp upp vss {up_p*vdd}
vdnp dnp vss {dn_p*vdd}
vupn upn vss {up_n*vdd}
vdnn dnn vss {dn_n*vdd}
xlock upp dnp upn dnn vss vbn vbp vtune vdda vss phase_lock
.ends pump

* supplies and bias
vsupply vdd 0 {vdd}
ranalog vdd vdda 10
ibias vdda ibias 500n
xbias ibias vbp vbn vcas vcm vdda 0 bias

* every path alone, and all off for the offset sink
vtuneoff tuneoff 0 {vlock}
xoff vdda 0 vbn vbp tuneoff pump
vtuneupp tuneupp 0 {vlock}
xupp vdda 0 vbn vbp tuneupp pump up_p=1
vtunednp tunednp 0 {vlock}
xdnp vdda 0 vbn vbp tunednp pump dn_p=1
vtuneupn tuneupn 0 {vlock}
xupn vdda 0 vbn vbp tuneupn pump up_n=1
vtunednn tunednn 0 {vlock}
xdnn vdda 0 vbn vbp tunednn pump dn_n=1

* filter admittance at vtune, pumps off
vtunefilter tunefilter 0 dc {vlock} ac 1
xfilter vdda 0 vbn vbp tunefilter pump

* the lock sinks' gates, C2, on a gm_stage of their own
vsource sp sn 0
rsourcep sp inp 10k
rsourcen sn inn 10k
vchop chop 0 0
vchopb chopb 0 {vdd}
vtunesink tunesink 0 dc {vlock} ac 1
xgm inp inn vcm chop chopb vbp vbn vcas tunesink sump sumn outp outn vdda 0 gm_stage
vunita unita 0 {vdd}
vunitb unitb 0 0
xdac sump sumn unita unitb vbn vdda 0 dac
vramp vdda ramp 0.5
vtp ramp outp 0
vtn ramp outn 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

op
wrdata pump_currents.txt v(tuneoff) i(vtuneoff) i(vtuneupp) i(vtunednp) i(vtuneupn) i(vtunednn)

ac dec 1 10 10meg
let filterreal = real(i(vtunefilter))
let filterimag = imag(i(vtunefilter))
let sinkreal = real(i(vtunesink))
let sinkimag = imag(i(vtunesink))
wrdata filter_ac.txt filterreal filterimag sinkreal sinkimag
.endc
.end
