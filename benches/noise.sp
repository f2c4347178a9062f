* Input-referred noise of the source, Gm stage, DAC and bias, estimated from .noise
.option sparse
.param data=0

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

* There is no phase lock here, so vtune comes from a diode copy of one lock sink fed with
* the lock's tt current (0.38 uA). Its noise is common to both sinks.
ilk vdda vtune 0.38u
xlk1 vtune vtune ka1 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xlk2 ka1 vtune 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xlk3 vtune vtune kb1 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xlk4 kb1 vtune 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xlk5 vtune vtune kc1 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xlk6 kc1 vtune 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68

* DAC steering: zero half first (unit A on sump, B on sumn), then the data half (both on sump)
vua unita 0 {vdd}
vub unitb 0 {data*vdd}

* ngspice has no periodic noise, so the choppers are held straight (chop low)
xb ibias vbp vbn vcas vcm vdda 0 bias
xg inp inn vcm 0 vddd vbp vbn vcas vtune sump sumn outp outn vdda 0 gm_stage
xd sump sumn unita unitb vbn vdda 0 dac

* noiseless current-to-voltage load at the trip point
rlp outp trip 100k noisy=0
rln outn trip 100k noisy=0
vtrip trip 0 {vdd/2}

.control
set filetype=ascii

* zero half
op
noise v(outp, outn) vsrc dec 20 1 100k 1
setplot noise1
write noise.raw

* data half
alterparam data=1
reset
op
noise v(outp, outn) vsrc dec 20 1 100k 1
setplot noise3
write noise_data.raw
.endc
.end
