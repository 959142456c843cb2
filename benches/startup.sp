kaus2d startup bench
* ----------------------------------------------------------------------------------------------
* startup.sp   Bias start-up from PD release and ramp
* ----------------------------------------------------------------------------------------------
* bias load: OTA and CMFB as in kaus2d_core
* They sit in the state that they hold while the bias starts in the chip, with the phases low and
* PRE high, so the CMFB holds both outputs at VCM and CMC at VCMREF.
.subckt bench_bias_load VBP VBPC VBNC VCMREF VCM AVDD VSS
Xota VCM VCM OUTP OUTN CMC VCMREF VBP VBPC VBNC AVDD VSS kaus2d_ota
Xcmfb OUTP OUTN VCM VCMREF CMC VSS AVDD VSS AVDD AVDD VSS AVDD VSS kaus2d_cmfb
XCLP OUTP VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCLN OUTN VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1
.ends

* case 1: power-down release
* AVDD (and PD with it) rises from 0 in the first 0.1 us, so the operating point at t = 0 is the
* trivial all-off one; the bias then sits in power-down until the release at 2 us.
VDD1 avdd1 0 PWL(0 0 0.1u {vdd})
VIPD avdd1 avb1 0
VPD1 pd1s 0 PWL(0 0 0.1u {vdd} 2u {vdd} 2.002u 0)
VPDB1 pdb1s 0 PWL(0 0 2u 0 2.002u {vdd})
RPD1 pd1s pd1 100
RPDB1 pdb1s pdb1 100
XB1 pd1 pdb1 vbp1 vbpc1 vbnc1 vcmref1 avb1 0 kaus2d_bias
VVCM1 vcm1s 0 PWL(0 0 0.1u 1.5)
RVCM1 vcm1s vcm1 100
XL1 vbp1 vbpc1 vbnc1 vcmref1 vcm1 avdd1 0 bench_bias_load

* case 2: supply ramp with PD low (PDB follows AVDD, as from the level shifter)
VDD2 avdd2 0 PWL(0 0 10u {vdd})
VIRAMP avdd2 avb2 0
RPD2 0 pd2 100
RPDB2 avdd2 pdb2 100
XB2 pd2 pdb2 vbp2 vbpc2 vbnc2 vcmref2 avb2 0 kaus2d_bias
* VCM ramps up with AVDD to 1.5 V, never above half of AVDD, so that no input sits above AVDD.
VVCM2 vcm2s 0 PWL(0 0 10u {min(1.5, vdd/2)})
RVCM2 vcm2s vcm2 100
XL2 vbp2 vbpc2 vbnc2 vcmref2 vcm2 avdd2 0 bench_bias_load

.options method=gear reltol=1e-4
.control
tran 2n 14u 0 5n

* supply current of each bias cell, for the post script
set wr_vecnames
set wr_singlescale
let ibias = i(vipd)
wrdata startup_pd.txt i(vipd) ibias
let ibias = i(viramp)
wrdata startup_ramp.txt i(viramp) ibias

* the deck's own estimate, beside the post script's figure
meas tran ipdfin avg i(vipd) from=13.3u to=14u
meas tran irampfin avg i(viramp) from=13.3u to=14u
meas tran ipdoff avg i(vipd) from=1u to=1.9u
let epd = abs(i(vipd) - ipdfin) / abs(ipdfin)
let eramp = abs(i(viramp) - irampfin) / abs(irampfin)
meas tran tpd when epd=0.01 cross=LAST
meas tran tramp when eramp=0.01 cross=LAST
let a = ipdfin*1e6
let b = irampfin*1e6
let c = ipdoff*1e6
let d = ((tpd - 2u) + abs(tpd - 2u))/2*1e6
let e = ((tramp - 10u) + abs(tramp - 10u))/2*1e6
echo "ifinal_pd_ua = $&a"
echo "ifinal_ramp_ua = $&b"
echo "ipd_before_release_ua = $&c"
echo "est_settle_pd_us = $&d"
echo "est_settle_ramp_us = $&e"
.endc
.end
