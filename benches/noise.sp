* Input-referred noise of the source, Gm stage, DAC and bias, estimated from .noise
.option sparse

* supplies and bias current
vsup vdd 0 {vdd}
ra vdd vdda 10
rd vdd vddd 10
ib vdda ibias 500n

* floating source, 10 kohm a side
vsrc sp sn 0 ac 1
rp sp inp 10k
rn sn inn 10k

* poly resistor noise stand-in
* The kit's res_xhigh_po body is a voltage-dependent resistor that ngspice
* leaves noiseless. A plain 2 Mohm resistor in parallel with a noiseless
* -2 Mohm VCCS adds the body's thermal noise and leaves the admittance unchanged.
rpoly_inp inp vcm 2e6
gpoly_inp inp vcm inp vcm -5e-7
rpoly_inn inn vcm 2e6
gpoly_inn inn vcm inn vcm -5e-7

* ngspice has no periodic noise, so the choppers are held straight (chop low)
xb ibias vbp vbn vcas vcm vdda 0 bias
xg inp inn vcm 0 vddd vbp vbn vcas vbn sump sumn outp outn vdda 0 gm_stage
xd sump sumn vddd 0 vbn vdda 0 dac

* noiseless current-to-voltage load at the trip point
rlp outp trip 100k noisy=0
rln outn trip 100k noisy=0
vtrip trip 0 {vdd/2}

.control
op
noise v(outp, outn) vsrc dec 20 1 100k 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
