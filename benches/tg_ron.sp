kaus2d tg_ron bench
* ----------------------------------------------------------------------------------------------
* tg_ron.sp    Input switch S1p on-resistance over the input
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

* S1p as built in kaus2d_swnet (S1n is the same bank), 12 units, 1 mV across
Va a 0 1.5
Vd b a 1m
XS0 a b avdd vss avdd vss kaus2d_tg
XS1 a b avdd vss avdd vss kaus2d_tg
XS2 a b avdd vss avdd vss kaus2d_tg
XS3 a b avdd vss avdd vss kaus2d_tg
XS4 a b avdd vss avdd vss kaus2d_tg
XS5 a b avdd vss avdd vss kaus2d_tg
XS6 a b avdd vss avdd vss kaus2d_tg
XS7 a b avdd vss avdd vss kaus2d_tg
XS8 a b avdd vss avdd vss kaus2d_tg
XS9 a b avdd vss avdd vss kaus2d_tg
XS10 a b avdd vss avdd vss kaus2d_tg
XS11 a b avdd vss avdd vss kaus2d_tg
.control
dc Va 0.7 2.3 0.01
let ron = -1m/i(Vd)
meas dc ron_max_ohm max ron
meas dc ron_min_ohm min ron
let ron_var = ron_max_ohm - ron_min_ohm
echo "ron_var_ohm = $&ron_var"
* the same at the corner's supply
let vcor = v(avddc)[0]
alter Vdd dc = $&vcor
dc Va 0.7 2.3 0.01
let ronv = -1m/i(Vd)
meas dc ron_max_vdd_ohm max ronv
.endc
.end
