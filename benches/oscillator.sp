oscillator: pair on a bench mirror at 11 control currents, toggle flop loads
.include $ROOT/circuits/oscillator_pair.spice

* schedule
* each control current gets a window sized from the tt period at 0.22 uA, with 35% margin
* for the slow corner; the first 1.5 periods of a window settle and the next nper are counted
.param tramp = 2u
.param tperiod = 12.5u
.param nper = 5
.param slots = {1.35*(nper + 1.5)*tperiod*0.22}
.param w1 = {tramp + 8u}
.param w2 = {w1 + slots/0.100}
.param w3 = {w2 + slots/0.125}
.param w4 = {w3 + slots/0.150}
.param w5 = {w4 + slots/0.175}
.param w6 = {w5 + slots/0.200}
.param w7 = {w6 + slots/0.220}
.param w8 = {w7 + slots/0.250}
.param w9 = {w8 + slots/0.275}
.param w10 = {w9 + slots/0.300}
.param w11 = {w10 + slots/0.325}
.param tend = {w11 + slots/0.350}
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
.csparam tend = {tend}
.csparam tramp = {tramp}
.csparam tperiod = {tperiod}
.csparam nper = {nper}
.csparam supply = {vdd}

* supplies from a ramp, no operating point
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
ranalog vdd vdda 10
rlogic vdd vddd 10
vsense vdda vddapair 0

* vbn from the bias block, fed 500 nA
ibias vdd ibias pwl(0 0 {tramp} 500n)
xbias ibias vbp vbn biascascode vcm vdda 0 bias

* cascode bias, two stacked L=8 diodes at 500 nA
* vcas near 1 V keeps the mirror outputs 0.3 V above vss, where their ratio moves by 0.3 % over the sweep
icascode vdd vcas pwl(0 0 {tramp} 500n)
xcascodetop vcas vcas cascodestack 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
xcascodebottom cascodestack vcas 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42

* control currents, stepped at the window starts with 5 ns edges
icontrolp vdd mirrorp pwl(0 0 {tramp} 0.100u {w2} 0.100u {w2+5n} 0.125u {w3} 0.125u {w3+5n} 0.150u
+ {w4} 0.150u {w4+5n} 0.175u {w5} 0.175u {w5+5n} 0.200u {w6} 0.200u {w6+5n} 0.220u {w7} 0.220u {w7+5n} 0.250u
+ {w8} 0.250u {w8+5n} 0.275u {w9} 0.275u {w9+5n} 0.300u {w10} 0.300u {w10+5n} 0.325u {w11} 0.325u {w11+5n} 0.350u)
icontroln vdd mirrorn pwl(0 0 {tramp} 0.100u {w2} 0.100u {w2+5n} 0.125u {w3} 0.125u {w3+5n} 0.150u
+ {w4} 0.150u {w4+5n} 0.175u {w5} 0.175u {w5+5n} 0.200u {w6} 0.200u {w6+5n} 0.220u {w7} 0.220u {w7+5n} 0.250u
+ {w8} 0.250u {w8+5n} 0.275u {w9} 0.275u {w9+5n} 0.300u {w10} 0.300u {w10+5n} 0.325u {w11} 0.325u {w11+5n} 0.350u)

* cascoded NMOS mirrors, as at the gm_stage outputs
xdiodep mirrorp mirrorp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoutputp cascodep mirrorp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcascodep ctrlp vcas cascodep 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdioden mirrorn mirrorn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoutputn cascoden mirrorn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcascoden ctrln vcas cascoden 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

xpair ctrlp ctrln pulsep pulsen vbn vddapair 0 oscillator_pair

* toggle flops on vddd, as in the retimer
xtogglep pulsep togglenp 0 0 vddd vddd togglep togglenp sky130_fd_sc_hd__dfxbp_1
xtogglen pulsen togglenn 0 0 vddd vddd togglen togglenn sky130_fd_sc_hd__dfxbp_1

.control
set num_threads=1
* reltol 1e-4, since at the default 1e-3 two identical oscillators differ by up to 0.1 %
option method=gear reltol=1e-4
save v(ctrlp) v(ctrln) i(vsense)
tran 20n $&tend 0 20n uic

let starts = vector(11)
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
compose currents values 0.100e-6 0.125e-6 0.150e-6 0.175e-6 0.200e-6 0.220e-6 0.250e-6 0.275e-6 0.300e-6 0.325e-6 0.350e-6
let frequencyp = vector(11)
let frequencyn = vector(11)
let last = nper + 1

* frequency of each window over nper periods
* periods are timed where the ramp crosses 0.45 V below the supply, since a linear ramp
* interpolates exactly across the coarse step while the sub-ns pulse edges do not
let midramp = supply - 0.45
let index = 0
while index < 11
  let settled = starts[index] + 1.5*tperiod*0.22e-6/currents[index]
  meas tran firstp when v(ctrlp)=$&midramp fall=1 td=$&settled
  meas tran lastp when v(ctrlp)=$&midramp fall=$&last td=$&settled
  meas tran firstn when v(ctrln)=$&midramp fall=1 td=$&settled
  meas tran lastn when v(ctrln)=$&midramp fall=$&last td=$&settled
  let frequencyp[index] = nper/(lastp - firstp)
  let frequencyn[index] = nper/(lastn - firstn)
  let index = index + 1
end
echo "current_a frequencyp_hz frequencyn_hz" > frequencies.txt
let index = 0
while index < 11
  let current = currents[index]
  let fp = frequencyp[index]
  let fn = frequencyn[index]
  echo "$&current $&fp $&fn" >> frequencies.txt
  let index = index + 1
end

* centre window, 0.22 uA
let settled = starts[5] + 1.5*tperiod
meas tran centrefirst when v(ctrlp)=$&midramp fall=1 td=$&settled
meas tran centrelast when v(ctrlp)=$&midramp fall=$&last td=$&settled
meas tran supplycurrent avg i(vsense) from=$&centrefirst to=$&centrelast
let f0_khz = frequencyp[5]/1e3
let f0_ratio = frequencyp[5]/512e3
let mismatch_pct = 100*(frequencyp[5] - frequencyn[5])/frequencyp[5]
let supply_ua = supplycurrent*1e6
print f0_khz f0_ratio mismatch_pct supply_ua

* edges and dead time from a second run at 0.22 uA with a fine step
* the long run's 20 ns step blurs the 10 % point of the pulse's rising edge
destroy all
let rampend = tramp
alter @icontrolp[pwl] = [ 0 0 $&rampend 0.22u ]
alter @icontroln[pwl] = [ 0 0 $&rampend 0.22u ]
let finestop = w1 + 3*tperiod
save v(pulsep) v(pulsen) v(xpair.xp.trip) v(xpair.xp.resetb)
tran 0.5n $&finestop 0 0.5n uic
let settled = w1 + tperiod
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let off = 0.8*supply
meas tran tripped when v(xpair.xp.trip)=$&half rise=1 td=$&settled
meas tran released when v(xpair.xp.resetb)=$&off rise=1 td=$&tripped
let dead_ns = (released - tripped)*1e9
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

print dead_ns pulse_transition_ns
.endc
.end
