gm_stage block run: timing-node currents against input, DAC state and vtune

* One copy of bias, gm_stage and dac in one DC state. Every copy has its own input source,
* a VCVS on the common sweep node times the copy's share of it, so the copies never meet.
.subckt copy vdda vss sweep unita unitb vtune chopping=0 share=1
ib vdda ibias 500n
esource sp sn sweep vss {share}
rsourcep sp inp 10k
rsourcen sn inn 10k
vchop chop vss {chopping*vdd}
vchopb chopb vss {(1-chopping)*vdd}
xb ibias vbp vbn vcas vcm vdda vss bias
xg inp inn vcm chop chopb vbp vbn vcas vtune sump sumn outp outn vdda vss gm_stage
xd sump sumn unita unitb vbn vdda vss dac

* timing nodes at mid-ramp, 0.5 V under vdda, through ammeters
vramp vdda ramp 0.5
vtp ramp outp 0
vtn ramp outn 0
.ends copy

* supplies
vsupply vdd 0 {vdd}
ranalog vdd vdda 10

* common nodes: input sweep, DAC steering levels, vtune
vinput sweep 0 0
vhigh high 0 {vdd}
vlow low 0 0
voff off 0 0
vlock lock 0 0

* zero state (unit A on sump, unit B on sumn), swept, CHOP low and high
xzero0 vdda 0 sweep high low off copy chopping=0
xzero1 vdda 0 sweep high low off copy chopping=1
* both units on sump, vin = 0
xhigh0 vdda 0 sweep high high off copy chopping=0 share=0
xhigh1 vdda 0 sweep high high off copy chopping=1 share=0
* both units on sumn, vin = 0
xlow0 vdda 0 sweep low low off copy chopping=0 share=0
xlow1 vdda 0 sweep low low off copy chopping=1 share=0
* lock sinks, zero state, vin = 0, CHOP low
xlock vdda 0 sweep high low lock copy chopping=0 share=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

op
wrdata dac_levels.txt v(sweep) i(v.xzero0.vtp) i(v.xzero0.vtn) i(v.xzero1.vtp) i(v.xzero1.vtn) i(v.xhigh0.vtp) i(v.xhigh0.vtn) i(v.xhigh1.vtp) i(v.xhigh1.vtn) i(v.xlow0.vtp) i(v.xlow0.vtn) i(v.xlow1.vtp) i(v.xlow1.vtn)

dc vinput -30m 30m 2.5m
wrdata gm_sweep.txt v(sweep) i(v.xzero0.vtp) i(v.xzero0.vtn) i(v.xzero1.vtp) i(v.xzero1.vtn)

dc vlock 0 1.1 25m
wrdata lock_sweep.txt v(lock) i(v.xlock.vtp) i(v.xlock.vtn)
.endc
.end
