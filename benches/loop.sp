loop: whole front end on transistors from a supply ramp, DC input {vin}
.include $ROOT/circuits/frontend.spice

.param tclk = 1.953125u
.param tramp = 10u
.param tclock0 = 12u
.param tcount = {tclock0 + 64*tclk + 0.25*tclk}
.param tend = {tcount + 256*tclk}

* supply ramp, no operating point; ibias is drawn from the same supply
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
ranalog vdd vdda 10
rlogic vdd vddd 10
ibias vdd ibias pwl(0 0 {tramp} 500n)

* the bench's own logic supply for drivers and loads, not counted
vbench vbench 0 pwl(0 0 {tramp} {vdd})

* floating source through 10 kohm a side
vsignal sigp sign {vin}
rsourcep sigp inp 10k
rsourcen sign inn 10k

* CLK 512 kHz, CHOP toggling on CLK falling edges every 8 clocks, kit drivers
vclock clocksource 0 pulse(0 {vdd} {tclock0} 5n 5n {tclk/2-5n} {tclk})
vchop chopsource 0 pulse(0 {vdd} {tclock0+tclk/2} 5n 5n {8*tclk-5n} {16*tclk})
vtest testsource 0 0
vcode codesource 0 0
xclockdriver clocksource 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xchopdriver chopsource 0 0 vbench vbench chop sky130_fd_sc_hd__buf_2
xtestdriver testsource 0 0 vbench vbench testen sky130_fd_sc_hd__buf_1
xcodedriver codesource 0 0 vbench vbench tcode sky130_fd_sc_hd__buf_1

xdut inp inn clk chop ibias testen tcode dout togglep togglen vdda vddd 0 frontend

* next stages: a capture flop on DOUT, the test-mode counter's inputs on the toggles
xcapture clk dout 0 0 vbench vbench captured sky130_fd_sc_hd__dfxtp_1
xloadp togglep 0 0 vbench vbench togglepload sky130_fd_sc_hd__inv_1
xloadn togglen 0 0 vbench vbench togglenload sky130_fd_sc_hd__inv_1

* The kit flops carry no junction capacitance, and at ngspice's default tolerances
* the solver stepped over the oscillators' pulse edges, so the toggle flops toggled
* twice or not at all. Gear with these tolerances gave one toggle a pulse over the
* first 80 us of this loop and over 200 us of one oscillator; KLU keeps it near 12 min.
.options method=gear reltol=1e-4 chgtol=1e-16 klu
.tran 20n {tend} 0 100n uic
* values the control block reads
.csparam vin={vin}
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam tcount={tcount}
.csparam tend={tend}

.save v(dout) v(vddd) v(togglep) v(togglen) i(vsupply)

.control
run

* density over 256 clocks, and over each half
meas tran doutavg avg v(dout) from=$&tcount to=$&tend
meas tran logicavg avg v(vddd) from=$&tcount to=$&tend
let tmid = tcount + 128*tclk
meas tran firsthalf avg v(dout) from=$&tcount to=$&tmid
meas tran secondhalf avg v(dout) from=$&tmid to=$&tend
let density = doutavg/logicavg
let halfgap = abs(firsthalf - secondhalf)/logicavg

* lock: in the counted window both oscillators make the same number of cycles,
* give or take one, so each toggle's edges are counted from the waveform
let inwindow = time ge tcount
let points = length(inwindow)
let last = points - 1
let before = last - 1
let counted = inwindow[1,$&last]
let highp = v(togglep) gt 0.9
let highn = v(togglen) gt 0.9
let edgesp = mean(abs(highp[1,$&last] - highp[0,$&before])*counted)*length(counted)
let edgesn = mean(abs(highn[1,$&last] - highn[0,$&before])*counted)*length(counted)
let window = tend - tcount
let fp_khz = edgesp/window/1e3
let fn_khz = edgesn/window/1e3
let slip = abs(edgesp - edgesn)
let locked = (edgesp gt 10) & (slip le 2)

let ideal = (1 + vin/0.02)/2
let density_error = abs(density - ideal)
if locked = 0
  let density_error = 1
end

* power from the supply, ibias included, over the counted clocks
meas tran isupply avg i(vsupply) from=$&tcount to=$&tend
let power_uw = -isupply*vdd*1e6

echo "density = $&density"
echo "locked = $&locked"
echo "fp_khz = $&fp_khz"
echo "fn_khz = $&fn_khz"
echo "halfgap = $&halfgap"
echo "density_error = $&density_error"
echo "power_uw = $&power_uw"
.endc
.end
