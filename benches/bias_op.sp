kaus2d bias_op bench
* ----------------------------------------------------------------------------------------------
* bias_op.sp   Bias operating point and power-down current
* ----------------------------------------------------------------------------------------------
* gate load of one bias output set
* The OTA's gates on each line: 12 MPU units (8 tail, 4 loads) on VBP, 4 MPC on VBPC, 12 MNC on
* VBNC and 8 MNU (2u/7u, the VBN sinks) on VCMREF, and the CMFB reference switch. The 4 loads
* under their cascodes and the 8 sinks under the 12 cascodes each have their drain held at VCM
* through an ammeter.
.subckt bench_bias_load VBP VBPC VBNC VCMREF AVDD VSS
VHP HP VSS 1.5
VHN HN VSS 1.5
XLPU PA VBP AVDD AVDD sg13_hv_pmos w=4u l=4u ng=1 m=4
XLPC PO VBPC PA AVDD sg13_hv_pmos w=4u l=1u ng=1 m=4
VIP PO HP 0
XLPT HP VBP AVDD AVDD sg13_hv_pmos w=4u l=4u ng=1 m=8
VIN HN NO 0
XLNC NO VBNC NNA VSS sg13_hv_nmos w=2u l=1u ng=1 m=12
XLNU NNA VCMREF VSS VSS sg13_hv_nmos w=2u l=7u ng=1 m=8
XLSW VCMREF AVDD CS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XLCS CS VSS cap_cmim w=6u l=6u m=1
.ends

VDD avdd 0 {vdd}
* active instance
VIOP avdd avb1 0
RPD1 0 pd1 100
RPDB1 avdd pdb1 100
XB1 pd1 pdb1 vbp1 vbpc1 vbnc1 vcmref1 avb1 0 kaus2d_bias
XL1 vbp1 vbpc1 vbnc1 vcmref1 avdd 0 bench_bias_load
* power-down instance: PD high, PDB low
VIPD avdd avb2 0
RPD2 avdd pd2 100
RPDB2 0 pdb2 100
XB2 pd2 pdb2 vbp2 vbpc2 vbnc2 vcmref2 avb2 0 kaus2d_bias
XL2 vbp2 vbpc2 vbnc2 vcmref2 avdd 0 bench_bias_load
.options method=gear reltol=1e-4
.control

* operating point and unit currents
op
let vbp = v(vbp1)
let vbpc = v(vbpc1)
let vbnc = v(vbnc1)
let vcmref = v(vcmref1)
let idd = i(viop)*1e6
let iup = i(v.xl1.vip)*1e6/4
let iun = i(v.xl1.vin)*1e6/8
let dropp = v(avdd) - v(xl1.pa)
let dropn = v(xl1.nna)
echo "vbp_v = $&vbp"
echo "vbpc_v = $&vbpc"
echo "vbnc_v = $&vbnc"
echo "vcmref_v = $&vcmref"
echo "idd_ua = $&idd"
echo "iunit_p_ua = $&iup"
echo "iunit_n_ua = $&iun"
echo "mpu_drop_v = $&dropp"
echo "mnu_drain_v = $&dropn"

* power-down current from a transient, because a failed .op turns silently into a transient one
tran 10n 3u
meas tran ipdavg avg i(vipd) from=2u to=3u
let ipd = ipdavg*1e6
echo "ipd_ua = $&ipd"
let offp = v(avdd) - v(vbp2)
let offpc = v(avdd) - v(vbpc2)
let offn = v(vcmref2)
let offnc = v(vbnc2)
meas tran pdoffp max offp from=2u to=3u
meas tran pdoffpc max offpc from=2u to=3u
meas tran pdoffn max offn from=2u to=3u
meas tran pdoffnc max offnc from=2u to=3u
.endc
.end
