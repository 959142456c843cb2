kaus2d power bench
* ----------------------------------------------------------------------------------------------
* power.sp     Whole S/H active and power-down current
* ----------------------------------------------------------------------------------------------
.include spice/kaus2d.spice
.include benches/edges.spice

* supplies
* Supplies, VCM and VIN ramp up from 0 in 0.1 us, so the run starts from the all-off state: a
* cold operating point of the latches does not converge reliably.
VAVDD avdd_s 0 PWL(0 0 0.1u {vdd})
VIAVDD avdd_s avdd 0
VDVDD dvdd 0 PWL(0 0 0.1u {vddd})

* clock and enable
XCLK clk0 0 clock_source vhigh={vddd} start=0.5u
RCLK clk0 clk 100
XEN en0 0 pulse_source vhigh={vddd} rise=0.2u fall=9.3u
REN en0 en 100

* references and input
* VIN stays a DC level because a moving input would push junction current through AVDD and hide
* the power-down leakage.
VVCM vcm0 0 PWL(0 0 0.1u 1.5)
RVCM vcm0 vcm 100
VVIN vin0 0 PWL(0 0 0.1u 1.9)
RVIN vin0 vin 1k

* next stage
XCLP outp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCLN outn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* device under test, single-ended: VINN on the VCM pin net
* The blocks of kaus2d and kaus2d_core placed at the top, net for net as in spice/, so that each
* block's supply runs through its own zero-volt source. ngspice's .probe reaches top-level
* instances only. post.py compares this copy with spice/ and fails on any difference.
VIOTA avdd avdd_ota 0
VIBIAS avdd avdd_bias 0
VICMFB avdd avdd_cmfb 0
VICLOCKS avdd avdd_clocks 0
VIREST avdd avdd_rest 0
VISEQ dvdd dvdd_seq 0
VIINV dvdd dvdd_inv 0

* kaus2d
Xseq clk en clka pd pre sen ready dvdd_seq 0 kaus2d_seq
Xw0 clk 0 cparasitic C=15f
Xw1 en 0 cparasitic C=15f

* kaus2d_core
Xiclk clkab clka dvdd_inv 0 sg13g2_inv_1
Xipd  pdb_l pd dvdd_inv 0 sg13g2_inv_1
Xipre preb_l pre dvdd_inv 0 sg13g2_inv_1
Xisen senb_l sen dvdd_inv 0 sg13g2_inv_1
Xlclk clka clkab clkh clkhb avdd_clocks 0 kaus2d_lsup
Xlpd  pd pdb_l pdh pdhb avdd_clocks 0 kaus2d_lsup
Xlpre pre preb_l preh prehb avdd_clocks 0 kaus2d_lsup
Xlsen sen senb_l senh senhb avdd_clocks 0 kaus2d_lsup
Xclk clkh senh ph1 ph1b ph1e ph1eb ph2 ph2b avdd_clocks 0 kaus2d_clkgen
Xbias pdh pdhb vbp vbpc vbnc vcmref avdd_bias 0 kaus2d_bias
Xota inp inn outp outn cmc vcmref vbp vbpc vbnc avdd_ota 0 kaus2d_ota
Xcmfb outp outn vcm vcmref cmc ph1 ph1b ph2 ph2b preh prehb avdd_cmfb 0 kaus2d_cmfb
Xsw vin vcm vcm inp inn outp outn ph1 ph1b ph1e ph1eb ph2 ph2b avdd_rest 0 kaus2d_swnet
Xcw1 ph1 0 cparasitic C=20f
Xcw2 ph1b 0 cparasitic C=20f
Xcw3 ph1e 0 cparasitic C=10f
Xcw4 ph1eb 0 cparasitic C=10f
Xcw5 ph2 0 cparasitic C=15f
Xcw6 ph2b 0 cparasitic C=15f
Xcw12 clkh 0 cparasitic C=5f
Xcw13 senh 0 cparasitic C=5f
Xcw14 pdh 0 cparasitic C=5f
Xcw15 pdhb 0 cparasitic C=5f
Xcw16 preh 0 cparasitic C=5f
Xcw17 prehb 0 cparasitic C=5f
Xcw7 vbp 0 cparasitic C=10f
Xcw8 vbpc 0 cparasitic C=10f
Xcw9 vbnc 0 cparasitic C=10f
Xcw10 vcmref 0 cparasitic C=10f
Xcw11 cmc 0 cparasitic C=10f
Xcwsn1 inn 0 cparasitic C=2f
Xcwsn2 inp 0 cparasitic C=2f
Xcwsn3 outp 0 cparasitic C=4f
Xcwsn4 outn 0 cparasitic C=4f
Xcwsn5 vin 0 cparasitic C=2f
Xcwsn6 vcm 0 cparasitic C=2f

.control
save i(viavdd) v(ph2) i(viota) i(vibias) i(vicmfb) i(viclocks) i(virest) i(viseq) i(viinv)
tran 2n 14.3u
let iavdd = i(viavdd)
let ph2 = v(ph2)
let i_ota = i(viota)
let i_bias = i(vibias)
let i_cmfb = i(vicmfb)
let i_clocks = i(viclocks)
let i_rest = i(virest)
let i_seq = i(viseq)
let i_inverters = i(viinv)
set wr_vecnames
set wr_singlescale
wrdata power.txt iavdd ph2 i_ota i_bias i_cmfb i_clocks i_rest i_seq i_inverters
.endc
.end
