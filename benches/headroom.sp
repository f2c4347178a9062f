* Headroom of bias, gm_stage and dac in the zero half and the data half

* One copy of the front end's analog blocks in one DC state. Every state is its own copy, so
* a single operating point solves them all.
.subckt state vdda vddd vss vdiff=0 unit_a=1 unit_b=0 ilock=0.38u
ib vdda ibias 500n

* floating source, 10 kohm a side
vsrc sp sn {vdiff}
rp sp inp 10k
rn sn inn 10k

* DAC steering, 1 puts a unit on sump
vua unita vss {unit_a*vdd}
vub unitb vss {unit_b*vdd}

* There is no phase lock here, so vtune comes from a diode copy of one lock sink fed with the
* lock's current (0.38 uA at tt, the oscillator's 0.65 uA less the mirror output).
ilk vdda vtune {ilock}
xlk1 vtune vtune ka1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xlk2 ka1 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xlk3 vtune vtune kb1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xlk4 kb1 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xlk5 vtune vtune kc1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xlk6 kc1 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68

* chopper straight
xb ibias vbp vbn vcas vcm vdda vss bias
xg inp inn vcm vss vddd vbp vbn vcas vtune sump sumn outp outn vdda vss gm_stage
xd sump sumn unita unitb vbn vdda vss dac

vtp outp trip 0
vtn outn trip 0
* lowest level of the timing nodes: a diode copy of the comparator's trip device (eight 16/2)
* on the comparator's own sink gives the static trip, and the ramp overshoots it by 61 to 65 mV
* before the reset (the oscillator bench's ramp_depth_v against this trip at tt, ss_cold and
* ff_hot), so the nodes sit 65 mV under it at every corner
xtd1 tripref tripref vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtd2 tripref tripref vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtd3 tripref tripref vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtd4 tripref tripref vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtd5 tripref tripref vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtd6 tripref tripref vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtd7 tripref tripref vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtd8 tripref tripref vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xts1 tripref vbn ts1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xts2 ts1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xts3 tripref vbn ts3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xts4 ts3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
btrip trip vss v = v(tripref) - 0.065
.ends state

* Lock range: the same blocks in the zero state with vtune driven to the ends of the range
* that the phase lock can reach.
.subckt range vdda vddd vss vtune=1.0
ib vdda ibias 500n
vsrc sp sn 0
rp sp inp 10k
rn sn inn 10k
vua unita vss {vdd}
vub unitb vss 0
vtn vtune vss {vtune}
xb ibias vbp vbn vcas vcm vdda vss bias
xg inp inn vcm vss vddd vbp vbn vcas vtune sump sumn outp outn vdda vss gm_stage
xd sump sumn unita unitb vbn vdda vss dac
vrp outp trip 0
vrn outn trip 0
* timing nodes at their lowest level, as in the state copies
xtd1 tripref tripref vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtd2 tripref tripref vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtd3 tripref tripref vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtd4 tripref tripref vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtd5 tripref tripref vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtd6 tripref tripref vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtd7 tripref tripref vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xtd8 tripref tripref vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=16.58 pd=16.58
xts1 tripref vbn ts1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xts2 ts1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xts3 tripref vbn ts3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xts4 ts3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
btrip trip vss v = v(tripref) - 0.065
.ends range

* supplies
vsup vdd 0 {vdd}
ra vdd vdda 10
rd vdd vddd 10

* zero half, DAC unit A on sump and B on sumn, lock at its tt current
xzero vdda vddd 0 state vdiff=0 unit_a=1 unit_b=0
* data half at +-20 mV, both units on sump, so one of the two puts the DAC on the side that
* the input lowers
xdatap vdda vddd 0 state vdiff=20m unit_a=1 unit_b=1
xdatan vdda vddd 0 state vdiff=-20m unit_a=1 unit_b=1
* the same with the lock at the top and the bottom of its range
xhighp vdda vddd 0 state vdiff=20m unit_a=1 unit_b=1 ilock=0.8u
xhighn vdda vddd 0 state vdiff=-20m unit_a=1 unit_b=1 ilock=0.8u
xlowp vdda vddd 0 state vdiff=20m unit_a=1 unit_b=1 ilock=0.2u
xlown vdda vddd 0 state vdiff=-20m unit_a=1 unit_b=1 ilock=0.2u
* lock range, to cover 0.2 to 0.8 uA a side
xtop vdda vddd 0 range vtune=1.0
xbottom vdda vddd 0 range vtune=0.3

.control
op

* operating point, zero half
let vcm_v = v(xzero.vcm)
let vbn_v = v(xzero.vbn)
let vcas_v = v(xzero.vcas)
let vtune_v = v(xzero.vtune)
let tail_ua = @m.xzero.xg.xp_tail1.msky130_fd_pr__pfet_01v8_lvt[id] * 10e6
let pair_ua = @m.xzero.xg.xp_inp.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let mirror_ua = @m.xzero.xg.xn_out_p.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let lock_ua = (@m.xzero.xg.xn_lock_p1.msky130_fd_pr__nfet_01v8[id] + @m.xzero.xg.xn_lock_p3.msky130_fd_pr__nfet_01v8[id] + @m.xzero.xg.xn_lock_p5.msky130_fd_pr__nfet_01v8[id]) * 1e6
let bleed_na = (@m.xzero.xg.xn_bleed_p1.msky130_fd_pr__nfet_01v8[id] + @m.xzero.xg.xn_bleed_p8.msky130_fd_pr__nfet_01v8[id]) * 1e9
let unit_na = (@m.xzero.xd.xn_a1.msky130_fd_pr__nfet_01v8[id] + @m.xzero.xd.xn_a10.msky130_fd_pr__nfet_01v8[id]) * 1e9
let dac_na = unit_na + (@m.xzero.xd.xn_b1.msky130_fd_pr__nfet_01v8[id] + @m.xzero.xd.xn_b10.msky130_fd_pr__nfet_01v8[id]) * 1e9
let gm_id_pair = @m.xzero.xg.xp_inp.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xzero.xg.xp_inp.msky130_fd_pr__pfet_01v8_lvt[id]
let trip_v = v(xzero.trip)
let drain_v = v(xzero.xg.dp)
let tail_vsd_v = v(vdda) - v(xzero.xg.cs)
let tail_vdsat_v = abs(@m.xzero.xg.xp_tail1.msky130_fd_pr__pfet_01v8_lvt[vdsat])

* gain: the pair's gm over 40 mV of input against the DAC current
let gm_fs_us = ((v.xdatap.vtn#branch - v.xdatap.vtp#branch) - (v.xdatan.vtn#branch - v.xdatan.vtp#branch)) / 40e-3 * 1e6
let gm_over_id = gm_fs_us * 1e3 / dac_na
let full_scale_mv = dac_na / (2 * gm_fs_us)
print vcm_v vbn_v vcas_v vtune_v trip_v drain_v
print tail_vsd_v tail_vdsat_v
print tail_ua pair_ua mirror_ua lock_ua bleed_na unit_na dac_na gm_id_pair
print gm_fs_us gm_over_id full_scale_mv

* margins in each state, VDS (or VSD) less VDSsat; for a string, its top device's
let tail_margin_v = 10
let pair_margin_v = 10
let in_chop_overdrive_v = 10
let out_chop_overdrive_v = 10
let out_chop_drop_mv = 0
let lock_margin_v = 10
let mirror_margin_v = 10
let cascode_margin_v = 10
let bleed_margin_v = 10
let dac_margin_v = 10
let diode_data_na = 1e6
foreach s zero datap datan highp highn lowp lown
  let tail_$s = v(vdda) - v(x{$s}.xg.cs) - abs(@m.x{$s}.xg.xp_tail1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let pp_$s = v(x{$s}.xg.cs) - v(x{$s}.sump) - abs(@m.x{$s}.xg.xp_inp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let pn_$s = v(x{$s}.xg.cs) - v(x{$s}.sumn) - abs(@m.x{$s}.xg.xp_inn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let pair_$s = (pp_$s lt pn_$s) * pp_$s + (pp_$s ge pn_$s) * pn_$s
  let ic_$s = @m.x{$s}.xg.xs_in1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x{$s}.xg.xs_in1.msky130_fd_pr__nfet_01v8_lvt[vth]
  let oc_$s = @m.x{$s}.xg.xs_out1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.x{$s}.xg.xs_out1.msky130_fd_pr__nfet_01v8_lvt[vth]
  let od_$s = abs(@m.x{$s}.xg.xs_out1.msky130_fd_pr__nfet_01v8_lvt[vds]) * 1e3
  let lp_$s = @m.x{$s}.xg.xn_lock_p1.msky130_fd_pr__nfet_01v8[vds] - @m.x{$s}.xg.xn_lock_p1.msky130_fd_pr__nfet_01v8[vdsat]
  let ln_$s = @m.x{$s}.xg.xn_lock_n1.msky130_fd_pr__nfet_01v8[vds] - @m.x{$s}.xg.xn_lock_n1.msky130_fd_pr__nfet_01v8[vdsat]
  let lock_$s = (lp_$s lt ln_$s) * lp_$s + (lp_$s ge ln_$s) * ln_$s
  let mp_$s = @m.x{$s}.xg.xn_out_p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x{$s}.xg.xn_out_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mn_$s = @m.x{$s}.xg.xn_out_n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x{$s}.xg.xn_out_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mirror_$s = (mp_$s lt mn_$s) * mp_$s + (mp_$s ge mn_$s) * mn_$s
  let cp_$s = @m.x{$s}.xg.xn_cas_p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x{$s}.xg.xn_cas_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let cn_$s = @m.x{$s}.xg.xn_cas_n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x{$s}.xg.xn_cas_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let cascode_$s = (cp_$s lt cn_$s) * cp_$s + (cp_$s ge cn_$s) * cn_$s
  let bp_$s = @m.x{$s}.xg.xn_bleed_p1.msky130_fd_pr__nfet_01v8[vds] - @m.x{$s}.xg.xn_bleed_p1.msky130_fd_pr__nfet_01v8[vdsat]
  let bn_$s = @m.x{$s}.xg.xn_bleed_n1.msky130_fd_pr__nfet_01v8[vds] - @m.x{$s}.xg.xn_bleed_n1.msky130_fd_pr__nfet_01v8[vdsat]
  let bleed_$s = (bp_$s lt bn_$s) * bp_$s + (bp_$s ge bn_$s) * bn_$s
  let da_$s = @m.x{$s}.xd.xn_a1.msky130_fd_pr__nfet_01v8[vds] - @m.x{$s}.xd.xn_a1.msky130_fd_pr__nfet_01v8[vdsat]
  let db_$s = @m.x{$s}.xd.xn_b1.msky130_fd_pr__nfet_01v8[vds] - @m.x{$s}.xd.xn_b1.msky130_fd_pr__nfet_01v8[vdsat]
  let dac_$s = (da_$s lt db_$s) * da_$s + (da_$s ge db_$s) * db_$s
  let tail_margin_v = (tail_$s lt tail_margin_v) * tail_$s + (tail_$s ge tail_margin_v) * tail_margin_v
  let pair_margin_v = (pair_$s lt pair_margin_v) * pair_$s + (pair_$s ge pair_margin_v) * pair_margin_v
  let in_chop_overdrive_v = (ic_$s lt in_chop_overdrive_v) * ic_$s + (ic_$s ge in_chop_overdrive_v) * in_chop_overdrive_v
  let out_chop_overdrive_v = (oc_$s lt out_chop_overdrive_v) * oc_$s + (oc_$s ge out_chop_overdrive_v) * out_chop_overdrive_v
  let out_chop_drop_mv = (od_$s gt out_chop_drop_mv) * od_$s + (od_$s le out_chop_drop_mv) * out_chop_drop_mv
  let lock_margin_v = (lock_$s lt lock_margin_v) * lock_$s + (lock_$s ge lock_margin_v) * lock_margin_v
  let mirror_margin_v = (mirror_$s lt mirror_margin_v) * mirror_$s + (mirror_$s ge mirror_margin_v) * mirror_margin_v
  let cascode_margin_v = (cascode_$s lt cascode_margin_v) * cascode_$s + (cascode_$s ge cascode_margin_v) * cascode_margin_v
  let bleed_margin_v = (bleed_$s lt bleed_margin_v) * bleed_$s + (bleed_$s ge bleed_margin_v) * bleed_margin_v
  let dac_margin_v = (dac_$s lt dac_margin_v) * dac_$s + (dac_$s ge dac_margin_v) * dac_margin_v
  print pair_$s lock_$s mirror_$s cascode_$s
end

* sum-node diode on the DAC side in the data half
let diode_datap_na = @m.xdatap.xg.xn_dio_p.msky130_fd_pr__nfet_01v8_lvt[id] * 1e9
let diode_datan_na = @m.xdatan.xg.xn_dio_p.msky130_fd_pr__nfet_01v8_lvt[id] * 1e9
let diode_data_na = (diode_datap_na lt diode_datan_na) * diode_datap_na + (diode_datap_na ge diode_datan_na) * diode_datan_na
let cascode_high_ua = @m.xhighp.xg.xn_cas_n.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6

print diode_datap_na diode_datan_na diode_data_na cascode_high_ua

* lock current a side at vtune = 1.0 V and 0.3 V
let lock_top_ua = (@m.xtop.xg.xn_lock_p1.msky130_fd_pr__nfet_01v8[id] + @m.xtop.xg.xn_lock_p3.msky130_fd_pr__nfet_01v8[id] + @m.xtop.xg.xn_lock_p5.msky130_fd_pr__nfet_01v8[id]) * 1e6
let lock_bottom_ua = (@m.xbottom.xg.xn_lock_p1.msky130_fd_pr__nfet_01v8[id] + @m.xbottom.xg.xn_lock_p3.msky130_fd_pr__nfet_01v8[id] + @m.xbottom.xg.xn_lock_p5.msky130_fd_pr__nfet_01v8[id]) * 1e6
print lock_top_ua lock_bottom_ua
print tail_margin_v pair_margin_v in_chop_overdrive_v out_chop_overdrive_v out_chop_drop_mv
print lock_margin_v mirror_margin_v cascode_margin_v bleed_margin_v dac_margin_v
.endc
.end
