kaus2d tg_ron: on-resistance of the input switch S1p (12 kaus2d_tg units in parallel) over the input range
* As built in kaus2d_swnet: 12 separate units, gates EN = AVDD, ENB = VSS.
* AVDD is held at 3.0 V, the low end of the supply range (the least gate drive), at every corner;
* the corner sets process, temperature and the kit's parameters. A second figure is at the corner's {vdd}.
* R_on = 1 mV across the switch / its current, swept over the input range 0.7-2.3 V (VCM +/- 0.8 V).
.param avddlow=3.0
Vdd avdd 0 {avddlow}
Vss vss 0 0
* the corner's supply, read back in .control (nothing else on it)
Vcor avddc 0 {vdd}
Rcor avddc 0 1meg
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
