oscillator block run: extracted pair on ideal control currents, toggle flop loads

* schedule
* Nine windows from 0.4 to 1.1 uA a side, each margin times three periods at the tt estimate
* 0.65 uA/(fs I) long; the extracted core runs up to 1.3 times slower at ss_cold. The period
* that holds the step and the one after it are left out, and the next is timed: the first
* whole period after a step was up to 1.5e-4 off the settled ones in a reltol 1e-5 run at tt,
* the second within 1e-5. The first window waits one more period after the operating point.
* reltol 1e-4 read the periods 1e-4 to 3e-4 shorter than 1e-5 did, so the runs use 1e-5.
.param margin = 1.4
.param fs = 512e3
.param current1 = 0.4u
.param current2 = 0.4875u
.param current3 = 0.575u
.param current4 = 0.6625u
.param current5 = 0.75u
.param current6 = 0.8375u
.param current7 = 0.925u
.param current8 = 1.0125u
.param current9 = 1.1u
.param w1 = 0
.param w2 = {w1 + margin*4*0.65u/(fs*current1)}
.param w3 = {w2 + margin*3*0.65u/(fs*current2)}
.param w4 = {w3 + margin*3*0.65u/(fs*current3)}
.param w5 = {w4 + margin*3*0.65u/(fs*current4)}
.param w6 = {w5 + margin*3*0.65u/(fs*current5)}
.param w7 = {w6 + margin*3*0.65u/(fs*current6)}
.param w8 = {w7 + margin*3*0.65u/(fs*current7)}
.param w9 = {w8 + margin*3*0.65u/(fs*current8)}
.param tend = {w9 + margin*3*0.65u/(fs*current9)}
* dead window run at 0.65 uA: one period to settle and one to time, 0.5 ns maximum step
.param currentdead = 0.65u
.param tdead = {margin*3*0.65u/(fs*currentdead)}
.csparam w1 = {w1}
.csparam w2 = {w2}
.csparam w3 = {w3}
.csparam w4 = {w4}
.csparam w5 = {w5}
.csparam w6 = {w6}
.csparam w7 = {w7}
.csparam w8 = {w8}
.csparam w9 = {w9}
.csparam tend = {tend}
.csparam tdead = {tdead}
.csparam current1 = {current1}
.csparam current2 = {current2}
.csparam current3 = {current3}
.csparam current4 = {current4}
.csparam current5 = {current5}
.csparam current6 = {current6}
.csparam current7 = {current7}
.csparam current8 = {current8}
.csparam current9 = {current9}
.csparam currentdead = {currentdead}

* supplies and bias
vsupply vdd 0 {vdd}
ranalog vdd vdda 10
rlogic vdd vddd 10
vsense vdda vddapair 0
ibias vdd ibias 500n
xbias ibias vbp vbn vcas vcm vdda 0 bias

* control currents drawn from each timing node, stepped at the window starts with 5 ns edges
icontrolp ctrlp 0 pwl(0 {current1}
+ {w2} {current1} {w2+5n} {current2} {w3} {current2} {w3+5n} {current3}
+ {w4} {current3} {w4+5n} {current4} {w5} {current4} {w5+5n} {current5}
+ {w6} {current5} {w6+5n} {current6} {w7} {current6} {w7+5n} {current7}
+ {w8} {current7} {w8+5n} {current8} {w9} {current8} {w9+5n} {current9})
icontroln ctrln 0 pwl(0 {current1}
+ {w2} {current1} {w2+5n} {current2} {w3} {current2} {w3+5n} {current3}
+ {w4} {current3} {w4+5n} {current4} {w5} {current4} {w5+5n} {current5}
+ {w6} {current5} {w6+5n} {current6} {w7} {current6} {w7+5n} {current7}
+ {w8} {current7} {w8+5n} {current8} {w9} {current8} {w9+5n} {current9})

* pair, N's ramp started half the trip depth behind P's
* In phase the two trips pull each other's periods; the oscillator bench starts them apart too.
.ic v(ctrlp)={vdd} v(ctrln)={vdd-0.44}
xpair ctrlp ctrln pulsep pulsen vbn vddapair 0 oscillator_pair

* toggle flops on vddd, as in the retimer
xtogglep pulsep togglenp 0 0 vddd vddd togglep togglenp sky130_fd_sc_hd__dfxbp_1
xtogglen pulsen togglenn 0 0 vddd vddd togglen togglenn sky130_fd_sc_hd__dfxbp_1

.control
option method=gear reltol=1e-5 chgtol=1e-16
set wr_singlescale
set wr_vecnames
option numdgt=10

echo "start_s current_a" > osc_windows.txt
echo "$&w1 $&current1" >> osc_windows.txt
echo "$&w2 $&current2" >> osc_windows.txt
echo "$&w3 $&current3" >> osc_windows.txt
echo "$&w4 $&current4" >> osc_windows.txt
echo "$&w5 $&current5" >> osc_windows.txt
echo "$&w6 $&current6" >> osc_windows.txt
echo "$&w7 $&current7" >> osc_windows.txt
echo "$&w8 $&current8" >> osc_windows.txt
echo "$&w9 $&current9" >> osc_windows.txt
echo "$&tend 0" >> osc_windows.txt

save v(vddapair) v(ctrlp) v(ctrln)
tran 20n $&tend 0 20n
wrdata osc_sweep.txt v(vddapair) v(ctrlp) v(ctrln)

* dead window at 0.65 uA with a fine step
destroy all
alter @icontrolp[pwl] = [ 0 $&currentdead 1 $&currentdead ]
alter @icontroln[pwl] = [ 0 $&currentdead 1 $&currentdead ]
save v(vddapair) v(ctrlp) v(ctrln)
tran 0.5n $&tdead 0 0.5n
wrdata osc_dead.txt v(vddapair) v(ctrlp) v(ctrln)
echo "current_a $&currentdead" > osc_dead_current.txt
rusage cputime
.endc
.end
