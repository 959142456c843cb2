kaus2d tg_ron bench
* ----------------------------------------------------------------------------------------------
* tg_ron.sp    Input switch on-resistance of the switch network
* ----------------------------------------------------------------------------------------------
* supplies
* AVDD is held at 3.0 V at every corner, the least gate drive in the range, so the corner sets only
* process and temperature. The second sweep runs at the corner's own supply.
.param avddlow=3.0
Vdd avdd 0 {avddlow}
Vss vss 0 0
* the corner's supply, read back in .control (nothing else on it)
Vcor avddc 0 {vdd}
Rcor avddc 0 1meg

* phases
* ph1 and ph2 both high: a DC current runs VIN -> S1p -> xp -> S4 -> xn -> S1n -> VINN, 10 mV in all.
* S2 is off, and the outputs and summing nodes sit on VCM.
Vph1 ph1 0 {avddlow}
Vph2 ph2 0 {avddlow}
Vph1b ph1b 0 0
Vph2b ph2b 0 0
Vph1e ph1e 0 0
Vcm vcm 0 1.5

* network
Va a 0 1.5
Vsense a vin 0
Vdrop a vinn 10m
Xsw vin vinn vcm vcm vcm vcm vcm ph1 ph1b ph1e avdd ph2 ph2b avdd vss kaus2d_swnet

.control
dc Va 0.7 2.3 0.01
let i = i(Vsense)
let ron = (v(vin) - v(xsw.xp))/i
let ronn = (v(xsw.xn) - v(vinn))/i
meas dc ron_max_ohm max ron
meas dc ron_min_ohm min ron
meas dc ron_s1n_max_ohm max ronn
meas dc ron_s1n_min_ohm min ronn
let ron_var = ron_max_ohm - ron_min_ohm
let ronn_var = ron_s1n_max_ohm - ron_s1n_min_ohm
let ron_worst = ron_max_ohm
if ron_s1n_max_ohm > ron_max_ohm
  let ron_worst = ron_s1n_max_ohm
end
echo "ron_var_ohm = $&ron_var"
echo "ron_s1n_var_ohm = $&ronn_var"
echo "ron_s1_max_ohm = $&ron_worst"
* the same at the corner's supply
let vcor = v(avddc)[0]
alter Vdd dc = $&vcor
alter Vph1 dc = $&vcor
alter Vph2 dc = $&vcor
dc Va 0.7 2.3 0.01
let iv = i(Vsense)
let ronv = (v(vin) - v(xsw.xp))/iv
meas dc ron_max_vdd_ohm max ronv
.endc
.end
