kaus2d model_ota: OTA transfer, gain and input capacitance in hold, for the model bench
* ----------------------------------------------------------------------------------------------
* model_ota.sp    OTA parameters of the model, in hold
* ----------------------------------------------------------------------------------------------
* The OTA and its CMFB in hold with the loads of hold, as in ota_ac.sp. At DC each output is fed
* back to the opposite-sense input through a 1e9 H inductor and a copy of the swept source VDV, so
* INP = OUTN + VDV and INN = OUTP - VDV: the sweep walks the output over its range with the input CM
* at the output CM, and each point gives Vid = INP - INN against Vod = OUTP - OUTN.

.param cmim1_w=25.8u cload_w=36.5u
.options itl1=1000 rshunt=1e13
Vavdd avdd 0 {vdd}
Vss vss 0 0
Vota avdd avdd_ota 0
Vvcms vcms 0 1.5
Rvcm vcms vcm 100

* bias
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Xbias pd pdb vbp vbpc vbnc vcmref avdd vss kaus2d_bias

* CMFB phases, hold
Vph1 ph1s 0 0
Vph1b ph1bs 0 {vdd}
Vph2 ph2s 0 {vdd}
Vph2b ph2bs 0 0
Vpre pres 0 0
Vpreb prebs 0 {vdd}
Rph1 ph1s ph1 1k
Rph1b ph1bs ph1b 1k
Rph2 ph2s ph2 1k
Rph2b ph2bs ph2b 1k
Rpre pres pre 1k
Rpreb prebs preb 1k

Xota inp inn outp outn cmc vcmref vbp vbpc vbnc avdd_ota vss kaus2d_ota
Xcmfb outp outn vcm vcmref cmc ph1 ph1b ph2 ph2b pre preb avdd vss kaus2d_cmfb

* loads of hold
XCLp outp vss cap_cmim w={cload_w} l={cload_w} m=1
XCLn outn vss cap_cmim w={cload_w} l={cload_w} m=1
XCFp mp outp cap_cmim w={cmim1_w} l={cmim1_w} m=1
XCIp mp vss cap_cmim w={cmim1_w} l={cmim1_w} m=1
XCFn mn outn cap_cmim w={cmim1_w} l={cmim1_w} m=1
XCIn mn vss cap_cmim w={cmim1_w} l={cmim1_w} m=1
Rmp mp vcm 1G
Rmn mn vcm 1G
XPbp outp vss cparasitic C=17f
XPbn outn vss cparasitic C=17f

* DC feedback and AC drive
Vdv dv 0 0
Edvp outp fbp dv 0 1
Lfp fbp inn 1e9
Edvn fbn outn dv 0 1
Lfn fbn inp 1e9
Cacp inp acp 1
Cacn inn acn 1
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac 0.5 180

* CMFB DC paths
Ecp outp ccp vcm vcmref 1
Rcp ccp cmc 1G
Ecn outn ccn vcm vcmref 1
Rcn ccn cmc 1G

.control
set noaskquit
op
let iota_ua = 1e6*i(vota)
let outcm_v = (v(outp) + v(outn))/2
echo "iota_ua = $&iota_ua"
echo "outcm_v = $&outcm_v"

* transfer over the output range
dc Vdv -0.5 0.5 0.005
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
set wr_vecnames
set wr_singlescale
wrdata model_ota_dc.txt vod vid

* gain, unity-gain frequency and input capacitance
ac dec 40 10 1e9
let vidac = v(inp) - v(inn)
let ad = mag((v(outp) - v(outn))/vidac)
let cin = abs(imag(-i(vacp)/v(inp)))/(2*pi*frequency)
meas ac a10 find ad at=10
meas ac fu when ad=1 fall=1
meas ac cin1m find cin at=1e6
let a0_db = 20*log10(a10)
let ugf_mhz = fu/1e6
let cin_ff = cin1m*1e15
echo "a0_db = $&a0_db"
echo "ugf_mhz = $&ugf_mhz"
echo "cin_ff = $&cin_ff"
.endc
.end
