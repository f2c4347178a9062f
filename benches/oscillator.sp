oscillator: pair driven by gm_stage at 11 lock currents, toggle flop loads

* schedule
* Each window holds one vtune level. Its length comes from the tt period at that level's current,
* with margin for ss_cold; 1.5 periods settle and the next nper are counted.
.param tramp = 2u
.param nper = 5
.param margin = 1.4
.param period1 = {0.65u/(512e3*0.31u)}
.param period2 = {0.65u/(512e3*0.4u)}
.param period3 = {0.65u/(512e3*0.46u)}
.param period4 = {0.65u/(512e3*0.536u)}
.param period5 = {0.65u/(512e3*0.62u)}
.param period6 = {0.65u/(512e3*0.707u)}
.param period7 = {0.65u/(512e3*0.79u)}
.param period8 = {0.65u/(512e3*0.87u)}
.param period9 = {0.65u/(512e3*0.95u)}
.param period10 = {0.65u/(512e3*1.02u)}
.param period11 = {0.65u/(512e3*1.09u)}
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
.csparam period1 = {period1}
.csparam w2 = {w2}
.csparam period2 = {period2}
.csparam w3 = {w3}
.csparam period3 = {period3}
.csparam w4 = {w4}
.csparam period4 = {period4}
.csparam w5 = {w5}
.csparam period5 = {period5}
.csparam w6 = {w6}
.csparam period6 = {period6}
.csparam w7 = {w7}
.csparam period7 = {period7}
.csparam w8 = {w8}
.csparam period8 = {period8}
.csparam w9 = {w9}
.csparam period9 = {period9}
.csparam w10 = {w10}
.csparam period10 = {period10}
.csparam w11 = {w11}
.csparam period11 = {period11}
.csparam tend = {tend}
.csparam nper = {nper}
.csparam supply = {vdd}

* supplies from a ramp, no operating point
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
ranalog vdd vdda 10
rlogic vdd vddd 10
vsense vdda vddapair 0

* bias block fed 500 nA
ibias vdd ibias pwl(0 0 {tramp} 500n)
xbias ibias vbp vbn vcas vcm vdda 0 bias

* gm_stage with a shorted input through the source network and the chopper held
vinput sourcep sourcen 0
rsourcep sourcep inp 10k
rsourcen sourcen inn 10k
vchop chop 0 pwl(0 0 {tramp} {vdd})
vchopb chopb 0 0
xgm inp inn vcm chop chopb vbp vbn vcas vtune sump sumn outp outn vdda 0 gm_stage

* lock current from vtune, stepped at the window starts with 5 ns edges
vtune vtune 0 pwl(0 0.5
+ {w2} 0.5 {w2+5n} 0.7 {w3} 0.7 {w3+5n} 0.75 {w4} 0.75 {w4+5n} 0.8
+ {w5} 0.8 {w5+5n} 0.85 {w6} 0.85 {w6+5n} 0.9 {w7} 0.9 {w7+5n} 0.95
+ {w8} 0.95 {w8+5n} 1.0 {w9} 1.0 {w9+5n} 1.05 {w10} 1.05 {w10+5n} 1.1
+ {w11} 1.1 {w11+5n} 1.15)

* ammeters between the gm_stage outputs and the timing nodes
vammeterp outp ctrlp 0
vammetern outn ctrln 0
xpair ctrlp ctrln pulsep pulsen vbn vddapair 0 oscillator_pair

* toggle flops on vddd, as in the retimer
xtogglep pulsep togglenp 0 0 vddd vddd togglep togglenp sky130_fd_sc_hd__dfxbp_1
xtogglen pulsen togglenn 0 0 vddd vddd togglen togglenn sky130_fd_sc_hd__dfxbp_1

.control
option method=gear reltol=1e-5 chgtol=1e-16
save v(ctrlp) v(ctrln) i(vammeterp) i(vammetern)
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
let last = nper + 1

* frequency and current of each window over nper periods
* Periods are timed where the ramp crosses 0.45 V below the supply, since a linear ramp
* interpolates exactly across the coarse step while the sub-ns pulse edges do not.
* The ammeters are averaged over the same whole periods.
let midramp = supply - 0.45
let index = 0
while index < 11
  let settled = starts[index] + 1.5*periods[index]
  meas tran firstp when v(ctrlp)=$&midramp fall=1 td=$&settled
  meas tran lastp when v(ctrlp)=$&midramp fall=$&last td=$&settled
  meas tran firstn when v(ctrln)=$&midramp fall=1 td=$&settled
  meas tran lastn when v(ctrln)=$&midramp fall=$&last td=$&settled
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

* edges, dead time and supply current from a second run near 0.65 uA with a fine step
* The long run's 20 ns step blurs the 10 % point of the pulse's rising edge.
destroy all
alter @vtune[pwl] = [ 0 0.85 1 0.85 ]
let finestop = w1 + 4*period1
save v(pulsep) v(pulsen) v(xpair.xp.trip) v(xpair.xp.resetb) i(vsense)
tran 0.5n $&finestop 0 0.5n uic
let settled = w1
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let off = 0.8*supply
meas tran tripped when v(xpair.xp.trip)=$&half rise=1 td=$&settled
meas tran released when v(xpair.xp.resetb)=$&off rise=1 td=$&tripped
meas tran nexttrip when v(xpair.xp.trip)=$&half rise=2 td=$&settled
meas tran supplycurrent avg i(vsense) from=$&tripped to=$&nexttrip
let dead_ns = (released - tripped)*1e9
let supply_ua = supplycurrent*1e6
meas tran risep trig v(pulsep) val=$&low rise=1 td=$&settled targ v(pulsep) val=$&high rise=1 td=$&settled
meas tran fallp trig v(pulsep) val=$&high fall=1 td=$&settled targ v(pulsep) val=$&low fall=1 td=$&settled
meas tran risen trig v(pulsen) val=$&low rise=1 td=$&settled targ v(pulsen) val=$&high rise=1 td=$&settled
meas tran falln trig v(pulsen) val=$&high fall=1 td=$&settled targ v(pulsen) val=$&low fall=1 td=$&settled
let pulse_transition_ns = risep
if fallp > pulse_transition_ns
  let pulse_transition_ns = fallp
end
if risen > pulse_transition_ns
  let pulse_transition_ns = risen
end
if falln > pulse_transition_ns
  let pulse_transition_ns = falln
end
let pulse_transition_ns = pulse_transition_ns*1e9

print dead_ns pulse_transition_ns supply_ua
.endc
.end
