kaus2d model_switch: switch and capacitor parameters of the model bench
* ----------------------------------------------------------------------------------------------
* model_switch.sp    Switch R_on and node capacitances
* ----------------------------------------------------------------------------------------------
* Each part has instances of its own of the switch network, and apart from the R_on part VINN is on
* its VCM net as in single-ended use. cin_ota is the OTA's input capacitance from model_ota.sp,
* written in by the model bench. The charge that the switches leave on the held output is measured
* by model_net.sp, with the clocks.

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
echo "csum_ff = $&csum_ff"
echo "cmim_ff = $&cmim_ff"

* VIN pin capacitance at 17 levels over 0.7-2.3 V, at 1 MHz
foreach level 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3
  alter Vsv dc = $level
  ac lin 1 1e6 1e6
  let cvinf = abs(imag(i(vsv)))/(2*pi*1e6)*1e15
  echo "cvin_level $level $&cvinf"
end

.endc
.end
