kaus2d model_switch: switch and capacitor parameters of the model bench
* ----------------------------------------------------------------------------------------------
* model_switch.sp    Switch R_on, node capacitances and S2/S4 injection
* ----------------------------------------------------------------------------------------------
* Each part has instances of its own of the switch network, and apart from the R_on part VINN is on
* its VCM net as in single-ended use. cin_ota is the OTA's input capacitance from model_ota.sp,
* written in by the model bench.

.include benches/edges.spice
.options itl1=1000 rshunt=1e13
Vavdd avdd 0 {vdd}
Vss vss 0 0

* ---- S1p on-resistance ----
* ph1 and ph2 high: a DC current runs VIN -> S1p -> xp -> S4 -> xn -> S1n -> VINN, 10 mV in all, and
* S1p's R_on is its drop over that current.
Va a 0 1.5
Vsense a rvin 0
Vdrop a rvinn 10m
Vrcm rcm 0 1.5
Xron rvin rvinn rcm rcm rcm rcm rcm avdd vss vss avdd avdd vss avdd vss kaus2d_swnet

* ---- capacitances in hold ----
* Static hold phases; the summing nodes get their DC through 1 Gohm and are driven by opposite AC
* currents, so the shorted x node is a virtual ground as in hold.
Vhcm hcm 0 1.5
Vhph1 hph1 0 0
Vhph1b hph1b 0 {vdd}
Vhph2 hph2 0 {vdd}
Vhph2b hph2b 0 0
Xhold hcm hcm hcm hgn hgp hcm hcm hph1 hph1b hph1 hph1b hph2 hph2b avdd vss kaus2d_swnet
Rhgp hgp hcm 1G
Rhgn hgn hcm 1G
Ihgp 0 hgp dc 0 ac 1u
Ihgn 0 hgn dc 0 ac 1u 180
Vcm1 cm1 0 dc 1.5 ac 1
XCmim cm1 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* ---- VIN pin capacitance in the sample phase ----
* The pin is driven directly at each DC level. S1p's channel charge moves with the level, and the
* 1 kohm source must carry it, so this capacitance sets most of the tracking distortion.
Vsv sv 0 dc 1.5 ac 1
Vscm scm 0 1.5
Vsph1 sph1 0 {vdd}
Vsph1b sph1b 0 0
Vsph2 sph2 0 0
Vsph2b sph2b 0 {vdd}
Xsamp sv scm scm sgn sgp scm scm sph1 sph1b sph1 sph1b sph2 sph2b avdd vss kaus2d_swnet
CSp sgp 0 {cin_ota}
CSn sgn 0 {cin_ota}

* ---- injection transient ----
* Supplies ramp from 0 as in the core benches. SEN is driven at the AVDD level; CLK goes through the
* kit inverter and the level shifter as in kaus2d_core.
VDVDD dvdd 0 PWL(0 0 0.1u {vddd})
VTAVDD tavdd 0 PWL(0 0 0.1u {vdd})
XCLK clk0 0 clock_source vhigh={vddd} start=0.4u
RCLK clk0 clk 100
VSEN sen 0 PWL(0 0 0.3u 0 0.302u {vdd})
Xinv clkb clk dvdd 0 sg13g2_inv_1
Xls clk clkb clkh clkhb tavdd 0 kaus2d_lsup
Xclk clkh sen ph1 ph1b ph1e ph1eb ph2 ph2b tavdd 0 kaus2d_clkgen
* the wire estimates of kaus2d_core
Xw0 clkh 0 cparasitic C=5f
Xw1 ph1 0 cparasitic C=20f
Xw2 ph1b 0 cparasitic C=20f
Xw3 ph1e 0 cparasitic C=10f
Xw4 ph1eb 0 cparasitic C=10f
Xw5 ph2 0 cparasitic C=15f
Xw6 ph2b 0 cparasitic C=15f
VTVCM tvcm0 0 PWL(0 0 0.1u 1.5)
RTVCM tvcm0 tvcm 100
VTVIN tvin0 0 PWL(0 0 0.1u 1.5)
RTVIN tvin0 tvin 1k
VTOP top tvcm 0
VTON ton tvcm 0
Xsw tvin tvcm tvcm tgn tgp top ton ph1 ph1b ph1e ph1eb ph2 ph2b tavdd 0 kaus2d_swnet
CINp tgp 0 {cin_ota}
CINn tgn 0 {cin_ota}

.control
set noaskquit

* R_on of S1p
dc Va 0.7 2.3 0.02
let ron = (v(rvin) - v(xron.xp))/i(Vsense)
let vs1 = v(a)
set wr_vecnames
set wr_singlescale
wrdata model_ron.txt vs1 ron

* summing-node and MIM capacitance
ac lin 3 0.5e6 1.5e6
let csumf = abs(imag(1u/v(hgp)))/(2*pi*frequency)
let cmimf = abs(imag(i(vcm1)))/(2*pi*frequency)
meas ac csum find csumf at=1e6
meas ac cmim find cmimf at=1e6
let csum_ff = csum*1e15
let cmim_ff = cmim*1e15
set csum = $&csum
set cmim = $&cmim
echo "csum_ff = $&csum_ff"
echo "cmim_ff = $&cmim_ff"

* VIN pin capacitance at 17 levels over 0.7-2.3 V, at 1 MHz
foreach level 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3
  alter Vsv dc = $level
  ac lin 1 1e6 1e6
  let cvinf = abs(imag(i(vsv)))/(2*pi*1e6)*1e15
  echo "cvin_level $level $&cvinf"
end

* injection: the charge of each summing-node island 5 ns before ph1e falls and 200 ns into the hold
tran 1n 1.2u
let vhalf = 0.5*v(tavdd)[length(v(tavdd)) - 1]
meas tran tfall when v(ph1e)=$&vhalf fall=1
meas tran trise when v(ph2)=$&vhalf rise=1 td=$&tfall
let ta = tfall - 5n
let tb = trise + 200n
meas tran gpa find v(tgp) at=$&ta
meas tran gna find v(tgn) at=$&ta
meas tran xpa find v(xsw.xp) at=$&ta
meas tran xna find v(xsw.xn) at=$&ta
meas tran gpb find v(tgp) at=$&tb
meas tran gnb find v(tgn) at=$&tb
meas tran xpb find v(xsw.xp) at=$&tb
meas tran xnb find v(xsw.xn) at=$&tb
let tc = trise - 1n
meas tran xpc find v(xsw.xp) at=$&tc
meas tran xnc find v(xsw.xn) at=$&tc
meas tran gpc find v(tgp) at=$&tc
meas tran gnc find v(tgn) at=$&tc
* The island of gp is C_I to xp, C_F to the held output, and the rest of csum with the OTA input;
* the x island is both C_I to their summing nodes.
let cp = $csum - 2*$cmim + @cinp[capacitance]
let q2p = $cmim*((gpb - xpb) - (gpa - xpa)) + $cmim*(gpb - gpa) + cp*(gpb - gpa)
let q2n = $cmim*((gnb - xnb) - (gna - xna)) + $cmim*(gnb - gna) + cp*(gnb - gna)
let q4 = $cmim*((xpb - gpb) - (xpc - gpc)) + $cmim*((xnb - gnb) - (xnc - gnc))
let q2p_fc = q2p*1e15
let q2n_fc = q2n*1e15
let q4_fc = q4*1e15
let gcm_mv = 1000*((gpb + gnb)/2 - 1.5)
echo "q2p_fc = $&q2p_fc"
echo "q2n_fc = $&q2n_fc"
echo "q4_fc = $&q4_fc"
echo "gcm_hold_mv = $&gcm_mv"
.endc
.end
