pumps: static currents of the two charge pumps and the offset, and the lock point from their balance
* signoff supplies the cells and models

* vtune held near each corner's lock value (0.94, 0.85 and 0.75 V at 1.62, 1.8 and 1.98 V)
.param vhold = {0.85 - 0.5*(vdd - 1.8)}

vsupply vdda 0 {vdd}
ibias vdda ibias 500n
xbias ibias vbp vbn vcas vcm vdda 0 bias
xlock upp dnp upn dnn testen vbn vbp vtune vlock 0 phase_lock
* ammeter on the block's supply
vmeter vdda vlock 0

* detector outputs and TESTEN as bench sources, all low
vupp upp 0 0
vdnp dnp 0 0
vupn upn 0 0
vdnn dnn 0 0
vtest testen 0 0

* vtune holder
vtune vtune 0 {vhold}

.csparam vdd={vdd}

.control
* vectors die with their plot, so each sink current travels as a variable
op
let sink = -i(vtune)
set off = "$&sink"
alter vupp = $&vdd
op
let sink = -i(vtune)
set upp = "$&sink"
alter vupp = 0
alter vdnp = $&vdd
op
let sink = -i(vtune)
set dnp = "$&sink"
alter vdnp = 0
alter vupn = $&vdd
op
let sink = -i(vtune)
set upn = "$&sink"
alter vupn = 0
alter vdnn = $&vdd
op
let sink = -i(vtune)
set dnn = "$&sink"
let supply = i(vmeter)*1e9
set supply = "$&supply"

* each path's current, from the change in vtune's sink current
let i_off = $off
let i_upp = $off - $upp
let i_dnp = $dnp - $off
let i_upn = $off - $upn
let i_dnn = $dnn - $off

* balance, with the oscillators' phase difference spread evenly over the cycle:
* U (1 - c)^2 - D c^2 = 2 I_off (doc/phase_lock.rst)
let up = i_upp + i_upn
let dn = i_dnp + i_dnn
let c_static = (up - 2*i_off)/(up + sqrt(up*up - (up - dn)*(up - 2*i_off)))
let i_upp_na = i_upp*1e9
let i_dnp_na = i_dnp*1e9
let i_upn_na = i_upn*1e9
let i_dnn_na = i_dnn*1e9
let i_off_na = i_off*1e9
echo "i_upp_na = $&i_upp_na"
echo "i_dnp_na = $&i_dnp_na"
echo "i_upn_na = $&i_upn_na"
echo "i_dnn_na = $&i_dnn_na"
echo "i_off_na = $&i_off_na"
echo "c_static = $&c_static"
echo "lock_supply_na = $supply"

.endc
.end
