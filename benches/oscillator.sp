oscillator: pair driven by gm_stage at 11 lock currents, toggle flop loads

* schedule
* Each window holds one vtune level, chosen for 0.4 to 1.1 uA per side at tt in steps of 0.07 uA.
* Its length comes from the period at that current, with margin for ss_cold, where a level of the
* extracted core runs up to 1.55 times slower. Each window times its periods from the first crossing after the step,
* since the first whole period after a step is already within 1e-4 of the settled f/I. The four
* windows around 0.65 uA, which give mismatch_pct, time nnear periods and the others nfar. The
* first window starts at the operating point and lets three periods pass, because the gm_stage
* outputs drift for about 15 us after it.
.param margin = 1.8
.param nfar = 1
.param nnear = 2
.param level1 = 0.585
.param level2 = 0.674
.param level3 = 0.722
.param level4 = 0.759
.param level5 = 0.79
.param level6 = 0.817
.param level7 = 0.842
.param level8 = 0.866
.param level9 = 0.887
.param level10 = 0.908
.param level11 = 0.927
.param period1 = {0.65u/(512e3*0.4u)}
.param period2 = {0.65u/(512e3*0.47u)}
.param period3 = {0.65u/(512e3*0.54u)}
.param period4 = {0.65u/(512e3*0.61u)}
.param period5 = {0.65u/(512e3*0.68u)}
.param period6 = {0.65u/(512e3*0.75u)}
.param period7 = {0.65u/(512e3*0.82u)}
.param period8 = {0.65u/(512e3*0.89u)}
.param period9 = {0.65u/(512e3*0.96u)}
.param period10 = {0.65u/(512e3*1.03u)}
.param period11 = {0.65u/(512e3*1.1u)}
.param w1 = 0
.param w2 = {w1 + margin*(3 + nfar + 1)*period1}
.param w3 = {w2 + margin*(nfar + 1)*period2}
.param w4 = {w3 + margin*(nnear + 1)*period3}
.param w5 = {w4 + margin*(nnear + 1)*period4}
.param w6 = {w5 + margin*(nnear + 1)*period5}
.param w7 = {w6 + margin*(nnear + 1)*period6}
.param w8 = {w7 + margin*(nfar + 1)*period7}
.param w9 = {w8 + margin*(nfar + 1)*period8}
.param w10 = {w9 + margin*(nfar + 1)*period9}
.param w11 = {w10 + margin*(nfar + 1)*period10}
.param tend = {w11 + margin*(nfar + 1)*period11}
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
.csparam level1 = {level1}
.csparam level2 = {level2}
.csparam level3 = {level3}
.csparam level4 = {level4}
.csparam level5 = {level5}
.csparam level6 = {level6}
.csparam level7 = {level7}
.csparam level8 = {level8}
.csparam level9 = {level9}
.csparam level10 = {level10}
.csparam level11 = {level11}
.csparam tend = {tend}
.csparam nfar = {nfar}
.csparam nnear = {nnear}
.csparam margin = {margin}
.csparam supply = {vdd}

* supplies at their final values and a transient from the operating point
* From a supply ramp with uic, vbn took more than 8 us to charge its decoupling from 500 nA, and
* the comparators, with no sink current, retriggered every 20 ns until it did. That start cost more
* CPU than the whole sweep, and the first windows still ran on a bias far from its operating point.
vsupply vdd 0 {vdd}
ranalog vdd vdda 10
rlogic vdd vddd 10
vsense vdda vddapair 0

* bias block fed 500 nA
ibias vdd ibias 500n
xbias ibias vbp vbn vcas vcm vdda 0 bias

* gm_stage with a shorted input through the source network and the chopper held
vinput sourcep sourcen 0
rsourcep sourcep inp 10k
rsourcen sourcen inn 10k
vchop chop 0 {vdd}
vchopb chopb 0 0
xgm inp inn vcm chop chopb vbp vbn vcas vtune sump sumn outp outn vdda 0 gm_stage

* lock current from vtune, stepped at the window starts with 5 ns edges
vtune vtune 0 pwl(0 {level1}
+ {w2} {level1} {w2+5n} {level2} {w3} {level2} {w3+5n} {level3} {w4} {level3} {w4+5n} {level4}
+ {w5} {level4} {w5+5n} {level5} {w6} {level5} {w6+5n} {level6} {w7} {level6} {w7+5n} {level7}
+ {w8} {level7} {w8+5n} {level8} {w9} {level8} {w9+5n} {level9} {w10} {level9} {w10+5n} {level10}
+ {w11} {level10} {w11+5n} {level11})

* ammeters between the gm_stage outputs and the timing nodes
vammeterp outp ctrlp 0
vammetern outn ctrln 0

* pair, P's ramp from the supply and N's from half the trip depth
* A free operating point can sit on the comparator's balance point, which held both
* oscillators still for 23 us at ff_hot. N starts half a period ahead, as the loop holds the
* pair at zero input. Trips less than about 100 ns apart pull both periods by up to 0.07 %,
* and from an in-phase start a well-matched pair stayed that close for the whole sweep.
.ic v(ctrlp)={vdd} v(ctrln)={vdd-0.44}
xpair ctrlp ctrln pulsep pulsen vbn vddapair 0 oscillator_pair

* toggle flops on vddd, as in the retimer
xtogglep pulsep togglenp 0 0 vddd vddd togglep togglenp sky130_fd_sc_hd__dfxbp_1
xtogglen pulsen togglenn 0 0 vddd vddd togglen togglenn sky130_fd_sc_hd__dfxbp_1

.control
option method=gear reltol=1e-4 chgtol=1e-16
save v(ctrlp) v(ctrln) v(vddapair) i(vammeterp) i(vammetern)
tran 20n $&tend 0 20n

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
let settles = vector(11)*0
let settles[0] = 3
let counts = vector(11)*0 + nfar
let counts[2] = nnear
let counts[3] = nnear
let counts[4] = nnear
let counts[5] = nnear
let ends = vector(11)
let ends[0] = w2
let ends[1] = w3
let ends[2] = w4
let ends[3] = w5
let ends[4] = w6
let ends[5] = w7
let ends[6] = w8
let ends[7] = w9
let ends[8] = w10
let ends[9] = w11
let ends[10] = tend
let spares = vector(11)
let frequencyp = vector(11)
let frequencyn = vector(11)
let currentp = vector(11)
let currentn = vector(11)

* frequency and current of each window over its counted periods
* Periods are timed where the ramp is 0.45 V deep, since a linear ramp interpolates exactly
* across the coarse step while the sub-ns pulse edges do not. The depth is taken from the pair's
* own vdda, the capacitor's bottom plate: a reset of one oscillator dips vdda through its 10 ohm
* feed and the other ramp follows the dip, which a level fixed to ground counted as an extra
* crossing. For the same reason a crossing only counts after the ramp has been reset to within
* 0.2 V of vdda. The ammeters are averaged over the same whole periods. A crossing past the
* window's end leaves a negative spare time, which the post script refuses.
let depthp = v(vddapair) - v(ctrlp)
let depthn = v(vddapair) - v(ctrln)
let index = 0
while index < 11
  let settled = starts[index] + settles[index]*periods[index]
  let count = counts[index]
  meas tran firstp when depthp=0.45 rise=1 td=$&settled
  meas tran firstn when depthn=0.45 rise=1 td=$&settled
  let lastp = firstp
  let lastn = firstn
  let step = 0
  while step < count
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
  let frequencyp[index] = count/(lastp - firstp)
  let frequencyn[index] = count/(lastn - firstn)
  let currentp[index] = -meanp
  let currentn[index] = -meann
  let spares[index] = ends[index] - lastp
  if lastn > lastp
    let spares[index] = ends[index] - lastn
  end
  let index = index + 1
end
echo "currentp_a frequencyp_hz currentn_a frequencyn_hz spare_s" > frequencies.txt
let index = 0
while index < 11
  let ip = currentp[index]
  let fp = frequencyp[index]
  let in = currentn[index]
  let fn = frequencyn[index]
  let spare = spares[index]
  echo "$&ip $&fp $&in $&fn $&spare" >> frequencies.txt
  let index = index + 1
end

* edges, dead time and supply current from a second run at 0.65 uA with a 0.5 ns step
* The long run's 20 ns step blurs the pulse edges. A 0.1 ns step gave the same edges and dead
* time to 0.3 % at ss_cold for four times the CPU. vtune for 0.65 uA on P is interpolated
* between the two levels around it.
let levels = vector(11)
let levels[0] = level1
let levels[1] = level2
let levels[2] = level3
let levels[3] = level4
let levels[4] = level5
let levels[5] = level6
let levels[6] = level7
let levels[7] = level8
let levels[8] = level9
let levels[9] = level10
let levels[10] = level11
let target = 0.65e-6
let index = 1
while index < 10
  if currentp[index] >= target
    break
  end
  let index = index + 1
end
let below = currentp[index - 1]
let above = currentp[index]
let hold = levels[index - 1] + (target - below)/(above - below)*(levels[index] - levels[index - 1])
set hold = "$&hold"
destroy all
alter @vtune[pwl] = [ 0 $hold 1 $hold ]
let fineperiod = 1/512e3
let settled = fineperiod
let finestop = margin*3*fineperiod
save v(pulsep) v(pulsen) v(xpair.xp.trip) v(xpair.xp.resetb) i(vsense) i(vammeterp) v(ctrlp) v(vddapair)
tran 0.5n $&finestop 0 0.5n
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let off = 0.8*supply
meas tran tripped when v(xpair.xp.trip)=$&half rise=1 td=$&settled
meas tran released when v(xpair.xp.resetb)=$&off rise=1 td=$&tripped
meas tran nexttrip when v(xpair.xp.trip)=$&half rise=2 td=$&settled
meas tran supplycurrent avg i(vsense) from=$&tripped to=$&nexttrip
meas tran finecurrent avg i(vammeterp) from=$&tripped to=$&nexttrip
let dead_ns = (released - tripped)*1e9
* deepest point of P's ramp below its own vdda, which the headroom bench's timing nodes must reach
let rampdepth = v(vddapair) - v(ctrlp)
meas tran deepest max rampdepth from=$&tripped to=$&nexttrip
let ramp_depth_v = deepest
let supply_ua = supplycurrent*1e6
let fine_current_ua = -finecurrent*1e6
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

print dead_ns pulse_transition_ns supply_ua fine_current_ua ramp_depth_v
rusage cputime
.endc
.end
