kaus2d model_net: held transfer of the switch network and clocks, for the model bench
* ----------------------------------------------------------------------------------------------
* model_net.sp    Switch network held by an ideal amplifier, 16 DC input levels
* ----------------------------------------------------------------------------------------------
* The core's switch network, clocks and phase loads, driven as in model_core.sp, with the OTA
* replaced by a linear transconductor into 1 Tohm loads (gain 5.2e8 to 6.5e8 over the corners):
* what the network and its clocks alone leave on the held output. S2's channel charge divides between each summing node and VCM by the impedance
* that S1 and the source show at its x node, and the drawn generator's edges set how much of S1's
* charge is still moving then, so the error depends on the level and steps where S1p's PMOS turns
* on. cin_ota (the OTA's input capacitance) and gm_ota (its differential transconductance with the
* hold load) come from model_ota.sp, written in by the model bench.

.include benches/edges.spice
.options itl1=1000 rshunt=1e13

* ---- supplies, clock and controls as in model_core.sp ----
VAVDD avdd 0 PWL(0 0 0.1u {vdd})
VDVDD dvdd 0 PWL(0 0 0.1u {vddd})
XCLKA clka0 0 clock_source vhigh={vddd} start=1.5u
RCLKA clka0 clka 100
XSEN sen0 0 pulse_source vhigh={vddd} rise=1.505u
RSEN sen0 sen 100
VPRE pre 0 0
VPREB preb 0 PWL(0 0 0.1u {vdd})

* ---- references and input: the 16 levels of model_core.sp ----
.include benches/levels16.spice

* ---- clocks: the core's CLK and SEN paths ----
Xiclk clkab clka dvdd 0 sg13g2_inv_1
Xisen senb sen dvdd 0 sg13g2_inv_1
Xlclk clka clkab clkh clkhb avdd 0 kaus2d_lsup
Xlsen sen senb senh senhb avdd 0 kaus2d_lsup
Xclk clkh senh ph1 ph1b ph1e ph1eb ph2 ph2b avdd 0 kaus2d_clkgen
* the wire estimates of kaus2d_core
Xw1 ph1 0 cparasitic C=20f
Xw2 ph1b 0 cparasitic C=20f
Xw3 ph1e 0 cparasitic C=10f
Xw4 ph1eb 0 cparasitic C=10f
Xw5 ph2 0 cparasitic C=15f
Xw6 ph2b 0 cparasitic C=15f
Xw12 clkh 0 cparasitic C=5f
Xw13 senh 0 cparasitic C=5f
Xwsn1 inn 0 cparasitic C=2f
Xwsn2 inp 0 cparasitic C=2f
Xwsn3 outp 0 cparasitic C=4f
Xwsn4 outn 0 cparasitic C=4f
Xwsn5 vin 0 cparasitic C=2f

* ---- the network, single-ended: VINN on the VCM pin net ----
Xsw vin vcm vcm inp inn outp outn ph1 ph1b ph1e ph1eb ph2 ph2b avdd 0 kaus2d_swnet

* ---- the CMFB, for its load on the phases, the outputs and VCM ----
* Its CMC drives nothing here; VCMREF is held at the bias's typical level.
VREF vcmref 0 PWL(0 0 0.1u 1.06)
Xcmfb outp outn vcm vcmref cmc ph1 ph1b ph2 ph2b pre preb avdd 0 kaus2d_cmfb

* ---- ideal amplifier: OUTP = +A (INP - INN) / 2, A = 2 gm_ota x 1 Tohm ----
CINP inp 0 {cin_ota}
CINN inn 0 {cin_ota}
Gamp outn outp inp inn {gm_ota}
VOCM ocm 0 PWL(0 0 0.1u 1.5)
ROP outp ocm 1T
RON outn ocm 1T

* ---- next stage ----
XCLP outp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCLN outn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

.control
save v(outp) v(outn) v(vin0) v(vcm0) v(ph2)
tran 2n 18.6u
let vd = v(outp) - v(outn)
let vinp = v(vin0)
let vcmp = v(vcm0)
let ph2 = v(ph2)
set wr_vecnames
set wr_singlescale
wrdata model_net.txt vd ph2 vinp vcmp
.endc
.end
