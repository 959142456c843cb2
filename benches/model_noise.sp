kaus2d model_noise: differential output noise of the OTA in hold, for the model bench
* ----------------------------------------------------------------------------------------------
* model_noise.sp    OTA noise in the hold loop
* ----------------------------------------------------------------------------------------------
* The OTA and bias in the hold loop of loop.sp: C_F from each output to its summing node, C_I from
* each summing node to one shared x node, 2 pF on each output. The CMFB is left out, because its
* switches are fully on in hold and the kit's hv NMOS then reads negative thermal noise. Its C_C
* (0.2 pF a side) stays on the outputs, and CMC gets its DC from 1 Gohm across each C_C in series
* with VCM - VCMREF, as in loop.sp. S4 is a plain shared x node, so its own noise is not here.
* The bench's DC paths are noiseless (noisy=0); their corners lie near 160 Hz, under the band.

.param cmim1_w=25.8u cload_w=36.5u ccmfb_w=11.5u
.options itl1=1000 rshunt=1e13
Vavdd avdd 0 {vdd}
Vss vss 0 0
Vvcms vcms 0 dc 1.5 ac 1
Rvcm vcms vcm 100 noisy=0

* bias
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Xbias pd pdb vbp vbpc vbnc vcmref avdd vss kaus2d_bias

Xota gn gp outp outn cmc vcmref vbp vbpc vbnc avdd vss kaus2d_ota

* hold network
XCFp gp outp cap_cmim w={cmim1_w} l={cmim1_w} m=1
XCFn gn outn cap_cmim w={cmim1_w} l={cmim1_w} m=1
XCIp gp xx cap_cmim w={cmim1_w} l={cmim1_w} m=1
XCIn gn xx cap_cmim w={cmim1_w} l={cmim1_w} m=1
XPbx xx vss cparasitic C=14f
XPgp gp vss cparasitic C=10f
XPgn gn vss cparasitic C=10f
XCLp outp vss cap_cmim w={cload_w} l={cload_w} m=1
XCLn outn vss cap_cmim w={cload_w} l={cload_w} m=1
XPop outp vss cparasitic C=17f
XPon outn vss cparasitic C=17f
XCCp outp cmc cap_cmim w={ccmfb_w} l={ccmfb_w} m=1
XCCn outn cmc cap_cmim w={ccmfb_w} l={ccmfb_w} m=1

* DC paths
Rdfp outp gp 1G noisy=0
Rdfn outn gn 1G noisy=0
Rdx xx vcm 1G noisy=0
Ecp outp ccp vcm vcmref 1
Rcp ccp cmc 1G noisy=0
Ecn outn ccn vcm vcmref 1
Rcn ccn cmc 1G noisy=0

.control
set noaskquit
op
let outcm_mv = 1000*((v(outp) + v(outn))/2 - 1.5)
echo "noise_outcm_mv = $&outcm_mv"
* One summary a point: every device's own density is written beside the total.
noise v(outp, outn) Vvcms dec 20 1k 1G 1
setplot noise2
let ota_uvrms = 1e6*onoise_total
echo "ota_noise_uvrms = $&ota_uvrms"
setplot noise1
set filetype=ascii
write model_noise_devices.raw
let onoise = onoise_spectrum
set wr_vecnames
set wr_singlescale
wrdata model_noise.txt onoise
.endc
.end
