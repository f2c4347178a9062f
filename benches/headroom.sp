* Headroom of bias, gm_stage and dac at the operating point

* supplies and bias current
vsup vdd 0 {vdd}
ra vdd vdda 10
rd vdd vddd 10
ib vdda ibias 500n

* shorted input through the source network
vsrc sp sn 0
rp sp inp 10k
rn sn inn 10k

* chopper straight, DAC in its zero state
xb ibias vbp vbn vcas vcm vdda 0 bias
xg inp inn vcm 0 vddd vbp vbn vcas vbn sump sumn outp outn vdda 0 gm_stage
xd sump sumn vddd 0 vbn vdda 0 dac

* The timing nodes are held at the comparator trip point (about vdd/2), the
* lowest voltage the cascodes see during a ramp.
vtp outp trip 0
vtn outn trip 0
vtrip trip 0 {vdd/2}

.control
op

let vcm_v = v(vcm)
let tail_ua = @m.xg.xp_tail1.msky130_fd_pr__pfet_01v8_lvt[id] * 10e6
let pair_ua = @m.xg.xp_inp.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let out_ua = -i(vtp) * 1e6
let gm_id_pair = @m.xg.xp_inp.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xg.xp_inp.msky130_fd_pr__pfet_01v8_lvt[id]

* tail and pair
let tail_vsd_v = v(vdda) - v(xg.cs)
let tail_vdsat_v = abs(@m.xg.xp_tail1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_margin_v = tail_vsd_v - tail_vdsat_v
let pair_vsd_v = v(xg.cs) - v(sump)
let pair_vdsat_v = abs(@m.xg.xp_inp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_margin_v = pair_vsd_v - pair_vdsat_v

* chopper switches, the conducting ones
let in_chop_overdrive_v = @m.xg.xs_in1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xg.xs_in1.msky130_fd_pr__nfet_01v8_lvt[vth]
let out_chop_overdrive_v = @m.xg.xs_out1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xg.xs_out1.msky130_fd_pr__nfet_01v8_lvt[vth]

* cascode, mirror output, bleed and DAC sinks
let cascode_margin_v = @m.xg.xn_cas_p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xg.xn_cas_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mirror_margin_v = @m.xg.xn_out_p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xg.xn_out_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let bleed_margin_v = @m.xg.xn_bleed_p1.msky130_fd_pr__nfet_01v8[vds] - @m.xg.xn_bleed_p1.msky130_fd_pr__nfet_01v8[vdsat]
let dac_margin_v = @m.xd.xn_a1.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xn_a1.msky130_fd_pr__nfet_01v8[vdsat]

print vcm_v tail_ua pair_ua out_ua gm_id_pair
print tail_vsd_v tail_vdsat_v tail_margin_v pair_vsd_v pair_vdsat_v pair_margin_v
print in_chop_overdrive_v out_chop_overdrive_v cascode_margin_v mirror_margin_v bleed_margin_v dac_margin_v
.endc
.end
