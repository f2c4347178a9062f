pair: drawn oscillator core driven by cascoded NMOS mirrors at 11 bench currents, toggle flop loads

* schedule
* Each window holds one control current. Its length comes from the tt period at that current
* (f0 = fs at 0.65 uA), with margin for ss_cold; 1.5 periods settle and the next nper are counted.
.param tramp = 2u
.param nper = 3
.param margin = 1.4
.param tunit = {0.65u/512e3}
.param period1 = {tunit/0.30u}
.param period2 = {tunit/0.38u}
.param period3 = {tunit/0.46u}
.param period4 = {tunit/0.54u}
.param period5 = {tunit/0.62u}
.param period6 = {tunit/0.70u}
.param period7 = {tunit/0.78u}
.param period8 = {tunit/0.86u}
.param period9 = {tunit/0.94u}
.param period10 = {tunit/1.02u}
.param period11 = {tunit/1.10u}
.param w1 = {tramp + 6u}
.param w2 = {w1 + margin*(nper + 2.5)*period1}
.param w3 = {w2 + margin*(nper + 2.5)*period2}
.param w4 = {w3 + margin*(nper + 2.5)*period3}
.param w5 = {w4 + margin*(nper + 2.5)*period4}
.param w6 = {w5 + margin*(nper + 2.5)*period5}
.param w7 = {w6 + margin*(nper + 2.5)*period6}
.param w8 = {w7 + margin*(nper + 2.5)*period7}
.param w9 = {w8 + margin*(nper + 2.5)*period8}
.param w10 = {w9 + margin*(nper + 2.5)*period9}
.param w11 = {w10 + margin*(nper + 2.5)*period10}
.param tend = {w11 + margin*(nper + 2.5)*period11}
.csparam w1 = {w1}
.csparam w2 = {w2}
.csparam w3 = {w3}
.csparam w4 = {w4}
.csparam w5 = {w5}
.csparam w6 = {w6}
.csparam w7 = {w7}
.csparam w8 = {w8}
.csparam w9 = {w9}
.csparam w10 = {w10}
.csparam w11 = {w11}
.csparam period1 = {period1}
.csparam period2 = {period2}
.csparam period3 = {period3}
.csparam period4 = {period4}
.csparam period5 = {period5}
.csparam period6 = {period6}
.csparam period7 = {period7}
.csparam period8 = {period8}
.csparam period9 = {period9}
.csparam period10 = {period10}
.csparam period11 = {period11}
.csparam tend = {tend}
.csparam nper = {nper}
.csparam supply = {vdd}

.options method=gear reltol=1e-4 chgtol=1e-15 klu

* supplies from a ramp, no operating point
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
ranalog vdd vdda 10
rlogic vdd vddd 10

* bench currents, stepped at the window starts with 5 ns edges
iinputp vdd diodep pwl(0 0 {tramp} 0.30u
+ {w2} 0.30u {w2+5n} 0.38u {w3} 0.38u {w3+5n} 0.46u {w4} 0.46u {w4+5n} 0.54u
+ {w5} 0.54u {w5+5n} 0.62u {w6} 0.62u {w6+5n} 0.70u {w7} 0.70u {w7+5n} 0.78u
+ {w8} 0.78u {w8+5n} 0.86u {w9} 0.86u {w9+5n} 0.94u {w10} 0.94u {w10+5n} 1.02u
+ {w11} 1.02u {w11+5n} 1.10u)
iinputn vdd dioden pwl(0 0 {tramp} 0.30u
+ {w2} 0.30u {w2+5n} 0.38u {w3} 0.38u {w3+5n} 0.46u {w4} 0.46u {w4+5n} 0.54u
+ {w5} 0.54u {w5+5n} 0.62u {w6} 0.62u {w6+5n} 0.70u {w7} 0.70u {w7+5n} 0.78u
+ {w8} 0.78u {w8+5n} 0.86u {w9} 0.86u {w9+5n} 0.94u {w10} 0.94u {w10+5n} 1.02u
+ {w11} 1.02u {w11+5n} 1.10u)

* wide-swing cascoded mirrors with the gm_stage's mirror and cascode devices
* The input side has its own cascode, so both L=16 devices see the same drain voltage and the
* output current follows the bench current. The cascode gates sit at 0.8 V, which keeps the
* output side saturated down to the lowest ctrl level at ss_cold (about 0.64 V).
vcascode vcas 0 pwl(0 0 {tramp} 0.8)
xinputp diodep vcas footp 0 sky130_fd_pr__nfet_01v8_lvt w=2.1 l=1 as=0.609 ad=0.609 ps=4.78 pd=4.78
xdiodep footp diodep 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.05 l=16 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
xmirrorp drainp diodep 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.05 l=16 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
xcascodep outp vcas drainp 0 sky130_fd_pr__nfet_01v8_lvt w=2.1 l=1 as=0.609 ad=0.609 ps=4.78 pd=4.78
xinputn dioden vcas footn 0 sky130_fd_pr__nfet_01v8_lvt w=2.1 l=1 as=0.609 ad=0.609 ps=4.78 pd=4.78
xdioden footn dioden 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.05 l=16 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
xmirrorn drainn dioden 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.05 l=16 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
xcascoden outn vcas drainn 0 sky130_fd_pr__nfet_01v8_lvt w=2.1 l=1 as=0.609 ad=0.609 ps=4.78 pd=4.78

* vbn from a diode unit fed 500 nA, as the bias block's vbn leg
ibias vdd vbn pwl(0 0 {tramp} 500n)
xvbn1 vbn vbn vbn1 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xvbn2 vbn1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xvbn3 vbn vbn vbn3 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xvbn4 vbn3 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68

* ammeters between the cascodes and the timing nodes
vammeterp outp ctrlp 0
vammetern outn ctrln 0
xpair ctrlp ctrln pulsep pulsen vbn vdda 0 oscillator_pair

* toggle flops on vddd, as in the retimer
xtogglep pulsep togglenp 0 0 vddd vddd togglep togglenp sky130_fd_sc_hd__dfxbp_1
xtogglen pulsen togglenn 0 0 vddd vddd togglen togglenn sky130_fd_sc_hd__dfxbp_1

.control
save v(ctrlp) v(ctrln) v(vdda) i(vammeterp) i(vammetern)
tran 20n $&tend 0 20n uic

let starts = vector(11)
let periods = vector(11)
let starts[0] = w1
let starts[1] = w2
let starts[2] = w3
let starts[3] = w4
let starts[4] = w5
let starts[5] = w6
let starts[6] = w7
let starts[7] = w8
let starts[8] = w9
let starts[9] = w10
let starts[10] = w11
let periods[0] = period1
let periods[1] = period2
let periods[2] = period3
let periods[3] = period4
let periods[4] = period5
let periods[5] = period6
let periods[6] = period7
let periods[7] = period8
let periods[8] = period9
let periods[9] = period10
let periods[10] = period11
let frequencyp = vector(11)
let frequencyn = vector(11)
let currentp = vector(11)
let currentn = vector(11)

* frequency and current of each window over nper periods, timed where the linear ramp is
* 0.45 V deep below the pair's own vdda. A reset of one oscillator dips vdda through its
* 10 ohm feed and the other ramp follows, so a level fixed to ground can read the dip as an
* extra crossing, and a crossing only counts after the ramp has been reset to within 0.2 V.
let depthp = v(vdda) - v(ctrlp)
let depthn = v(vdda) - v(ctrln)
let index = 0
while index < 11
  let settled = starts[index] + 1.5*periods[index]
  meas tran firstp when depthp=0.45 rise=1 td=$&settled
  meas tran firstn when depthn=0.45 rise=1 td=$&settled
  let lastp = firstp
  let lastn = firstn
  let step = 0
  while step < nper
    meas tran resetp when depthp=0.2 fall=1 td=$&lastp
    meas tran crossp when depthp=0.45 rise=1 td=$&resetp
    meas tran resetn when depthn=0.2 fall=1 td=$&lastn
    meas tran crossn when depthn=0.45 rise=1 td=$&resetn
    let lastp = crossp
    let lastn = crossn
    let step = step + 1
  end
  meas tran meanp avg i(vammeterp) from=$&firstp to=$&lastp
  meas tran meann avg i(vammetern) from=$&firstn to=$&lastn
  let frequencyp[index] = nper/(lastp - firstp)
  let frequencyn[index] = nper/(lastn - firstn)
  let currentp[index] = -meanp
  let currentn[index] = -meann
  let index = index + 1
end
echo "currentp_a frequencyp_hz currentn_a frequencyn_hz" > frequencies.txt
let index = 0
while index < 11
  let ip = currentp[index]
  let fp = frequencyp[index]
  let in = currentn[index]
  let fn = frequencyn[index]
  echo "$&ip $&fp $&in $&fn" >> frequencies.txt
  let index = index + 1
end
.endc
.end
