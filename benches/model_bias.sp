kaus2d model_bias: unit currents of the bias block, for the model bench
* ----------------------------------------------------------------------------------------------
* model_bias.sp    Bias unit currents with their OTA and CMFB gate load
* ----------------------------------------------------------------------------------------------
* The load of bias_op.sp: 12 PMOS, 4 PMOS cascode, 12 NMOS and 12 NMOS cascode gates and the CMFB
* reference switch, with the 4 cascoded loads and the 8 VBN sinks under their cascodes held at VCM
* through an ammeter. The OTA tail is 8 PMOS units and its loads 2 a side, so the outputs slew at 2
* and 4 units.

.subckt model_bias_load VBP VBPC VBNC VCMREF AVDD VSS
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
VIOP avdd avb 0
RPD 0 pd 100
RPDB avdd pdb 100
XB pd pdb vbp vbpc vbnc vcmref avb 0 kaus2d_bias
XL vbp vbpc vbnc vcmref avdd 0 model_bias_load
.options method=gear reltol=1e-4

.control
set noaskquit
op
let iup = i(v.xl.vip)*1e6/4
let iun = i(v.xl.vin)*1e6/8
let idd = i(viop)*1e6
echo "iunit_p_ua = $&iup"
echo "iunit_n_ua = $&iun"
echo "ibias_ua = $&idd"
.endc
.end
