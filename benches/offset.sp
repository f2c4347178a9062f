* Residual input offset of the chopped Gm stage
.param vdiff=0 chopping=1

* supplies and bias current
vsup vdd 0 {vdd}
ra vdd vdda 10
rd vdd vddd 10
ib vdda ibias 500n

* floating source, 10 kohm a side
vsrc sp sn {vdiff}
rp sp inp 10k
rn sn inn 10k

* CHOP at 32 kHz and its kit buffers
vchop chop 0 pulse(0 {vdd*chopping} 15.6u 5n 5n 15.62u 31.25u)
xchopx chop 0 0 vddd vddd chopx sky130_fd_sc_hd__buf_2
xchopbx chop 0 0 vddd vddd chopbx sky130_fd_sc_hd__inv_2

* DAC zero state, unit A to sump and unit B to sumn
xunita 0 0 0 vddd vddd unita sky130_fd_sc_hd__inv_1
xunitb vddd 0 0 vddd vddd unitb sky130_fd_sc_hd__inv_1

* There is no phase lock here, so vtune comes from a diode copy of one lock sink fed with
* the lock's tt current (0.38 uA, the oscillator's 0.65 uA less the mirror output).
ilk vdda vtune 0.38u
xlk1 vtune vtune ka1 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xlk2 ka1 vtune 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xlk3 vtune vtune kb1 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xlk4 kb1 vtune 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xlk5 vtune vtune kc1 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xlk6 kc1 vtune 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68

* front end under test
xb ibias vbp vbn vcas vcm vdda 0 bias
xg inp inn vcm chopx chopbx vbp vbn vcas vtune sump sumn outp outn vdda 0 gm_stage
xd sump sumn unita unitb vbn vdda 0 dac

* oscillator load through ammeters
vap ctrlp outp 0
van ctrln outn 0
xo ctrlp ctrln pulsep pulsen vbn vdda 0 oscillator_pair

.control
save i(vap) i(van)

* chopped, shorted input: 4 settling and 16 counted chop periods
tran 100n 625u 0 100n
meas tran sink_p avg i(vap) from=125u to=625u
meas tran sink_n avg i(van) from=125u to=625u
let chopped_na = (sink_p - sink_n) * 1e9
* vectors die with their plot, so the results travel as variables
set chopped = "$&chopped_na"

* gm from a 2 mV differential step, same sample
alterparam vdiff=2m
reset
tran 100n 250u 0 100n
meas tran step_p avg i(vap) from=125u to=250u
meas tran step_n avg i(van) from=125u to=250u
let gm_us = ((step_p - step_n) * 1e9 - $chopped) / 2e-3 * 1e-3
set gm = "$&gm_us"

* before chopping: chop held low (straight), shorted input
alterparam vdiff=0
alterparam chopping=0
reset
tran 100n 60u 0 100n
meas tran static_p avg i(vap) from=20u to=60u
meas tran static_n avg i(van) from=20u to=60u

let gm_us = $gm
let offset_uv = abs($chopped / gm_us) * 1e3
let offset_prechop_uv = abs((static_p - static_n) * 1e9 / gm_us) * 1e3
print offset_uv offset_prechop_uv gm_us
.endc
.end
