kaus2d loop bench
* ----------------------------------------------------------------------------------------------
* loop.sp      Hold loop of the OTA and CMFB, broken by Tian
* ----------------------------------------------------------------------------------------------
* Bench-only 1 Gohm DC paths give the floating hold nodes their DC, with corners near 160 Hz, far
* below crossover. The figures are zeroed when the .op is not a valid hold point, so a saturated
* OTA can never pass.

.param cmim1_w=25.8u cload_w=36.5u
* more DC iterations and a 10 Tohm shunt on every node: without them the state-2 .op at ss_cold
* fell back to a transient op (the shunt moves the 1 Gohm-held nodes by about 0.1 mV)
.options itl1=1000 rshunt=1e13
Vavdd avdd 0 {vdd}
Vss vss 0 0
* the OTA's own supply, to read its current
Vota avdd avdd_ota 0
* VCM 1.50 V through 100 ohm
Vvcms vcms 0 1.5
Rvcm vcms vcm 100

* ---- bias: the project's bias block, powered up (PD low, PDB high) ----
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Xbias pd pdb vbp vbpc vbnc vcmref avdd vss kaus2d_bias

* ---- static phases through 1 kohm: st2 = 0 hold (PH2 high), st2 = 1 PH1 high ----
.param st2=0
Vph1 ph1s 0 {vdd*st2}
Vph1b ph1bs 0 {vdd*(1-st2)}
Vph2 ph2s 0 {vdd*(1-st2)}
Vph2b ph2bs 0 {vdd*st2}
Vpre pres 0 0
Vpreb prebs 0 {vdd}
Rph1 ph1s ph1 1k
Rph1b ph1bs ph1b 1k
Rph2 ph2s ph2 1k
Rph2b ph2bs ph2b 1k
Rpre pres pre 1k
Rpreb prebs preb 1k

* ---- the OTA (INP = gn, INN = gp), its outputs oxp/oxn on the driving side of the break ----
Xota gn gp oxp oxn cmc vcmref vbp vbpc vbnc avdd_ota vss kaus2d_ota
Vip oxp outp dc 0 ac 0
Iip 0 oxp dc 0 ac 0
Vin oxn outn dc 0 ac 0
Iin 0 oxn dc 0 ac 0

* ---- feedback network in hold: top plates on g, bottom plates on the output and on x ----
XCFp gp outp cap_cmim w={cmim1_w} l={cmim1_w} m=1
XCFn gn outn cap_cmim w={cmim1_w} l={cmim1_w} m=1
XCIp gp xx cap_cmim w={cmim1_w} l={cmim1_w} m=1
XCIn gn xx cap_cmim w={cmim1_w} l={cmim1_w} m=1
* MIM bottom plates to substrate (about 7 fF each) and switch/wiring on g and x (estimates)
XPbfp outp vss cparasitic C=7f
XPbfn outn vss cparasitic C=7f
XPbx xx vss cparasitic C=14f
XPgp gp vss cparasitic C=10f
XPgn gn vss cparasitic C=10f
* next stage, 2 pF a side
XCLp outp vss cap_cmim w={cload_w} l={cload_w} m=1
XCLn outn vss cap_cmim w={cload_w} l={cload_w} m=1
XPblp outp vss cparasitic C=10f
XPbln outn vss cparasitic C=10f

* ---- CMFB ----
Xcmfb outp outn vcm vcmref cmc ph1 ph1b ph2 ph2b pre preb avdd vss kaus2d_cmfb

* ---- bench-only DC paths (R3) ----
Rdfp outp gp 1G
Rdfn outn gn 1G
Rdx xx vcm 1G
Ecp outp ccp vcm vcmref 1
Rcp ccp cmc 1G
Ecn outn ccn vcm vcmref 1
Rcn ccn cmc 1G

.control
set noaskquit
set wr_vecnames
set wr_singlescale
save v(oxp) v(oxn) v(outp) v(outn) v(gp) v(gn) v(vcm) v(xx) v(cmc) v(vcmref) v(avdd) i(vip) i(vin) i(vota)
* figures and accumulators are made before the first analysis, so every plot sees them
let cmdev_max = 0
let pm_d = 0
let again_db = 0
let tdc_db = 0
let tloop_db = 0
let beta_cf = 0
let ugfd_mhz = 0
let gbw_mhz = 0
let pm_cm_min = 999
let ugf_cm_min = 1e12
let gain_ok = 1
let op_ok = 1
let st = 1
while st <= 2
  if st = 2
    * a fresh operating point for the other phase state (no warm start from state 1)
    alterparam st2 = 1
    reset
  end
  op
  * a true DC solution puts the x node (1 Gohm to VCM, nothing else) on VCM; a failed .op that fell
  * back to a transient one does not
  let xerr = abs(v(xx) - v(vcm))
  if xerr > 1e-3
    let op_ok = 0
    echo "state $&st: the .op did not converge to a DC solution (x node $&xerr V off VCM)"
  end
  let outcm = (v(outp) + v(outn))/2
  let gcm = (v(gp) + v(gn))/2
  let dev = 1000*max(abs(outcm - v(vcm)), abs(gcm - v(vcm)))
  let vod = v(outp) - v(outn)
  let vcmc = v(cmc)
  let vref = v(vcmref)
  let iota = 1e6*i(vota)
  echo "state $&st: output CM $&outcm V, g CM $&gcm V, Vod $&vod V, CMC $&vcmc V, VCMREF $&vref V, OTA $&iota uA"
  let cmdev_max = max(cmdev_max, dev)
  if st = 1
    * ---- differential runs (hold state) ----
    alter @vip[acmag] = 1
    alter @vin[acmag] = 1
    alter @vin[acphase] = 180
    ac dec 20 1 1e9
    let vx1 = (v(oxp) - v(oxn))/2
    let ix1 = (i(vip) - i(vin))/2
    set dmv = $curplot
    alter @vip[acmag] = 0
    alter @vin[acmag] = 0
    alter @vin[acphase] = 0
    alter @iip[acmag] = 1
    alter @iin[acmag] = 1
    alter @iin[acphase] = 180
    ac dec 20 1 1e9
    let vx2 = (v(oxp) - v(oxn))/2
    let ix2 = (i(vip) - i(vin))/2
    let t = -1/(1 - 1/(2*({$dmv}.ix1*vx2 - {$dmv}.vx1*ix2) + {$dmv}.vx1 + ix2))
    let tmag = mag(t)
    let tph = 180/pi*cph(t)
    wrdata loop_dm.txt tmag tph
    * OTA gain with its real load, A = T/beta; beta from this intact (current-injection) run
    let beta = (v(gp) - v(gn))/(v(oxp) - v(oxn))
    let amag = tmag/mag(beta)
    meas ac ugf_d when tmag=1 fall=1
    meas ac ph_d find tph at=ugf_d
    meas ac gbw when amag=1 fall=1
    meas ac t10_d find tmag at=10
    meas ac a10 find amag at=10
    * At 10 Hz the 1 Gohm paths, not C_F, set the feedback (beta near 1), so T there is the OTA's own
    * gain. The loop gain at DC is taken as A(10 Hz) times beta at 10 kHz, where C_F and C_I set it.
    let betamag = mag(beta)
    meas ac beta10k find betamag at=1e4
    let beta_cf = beta10k
    let pm_d = 180 + ph_d
    let again_db = 20*log10(a10)
    let tdc_db = 20*log10(t10_d)
    let tloop_db = 20*log10(a10*beta_cf)
    let ugfd_mhz = ugf_d/1e6
    let gbw_mhz = gbw/1e6
    if again_db < 60
      let gain_ok = 0
    end
    alter @iip[acmag] = 0
    alter @iin[acmag] = 0
    alter @iin[acphase] = 0
  end
  * ---- common-mode runs (this state) ----
  alter @vip[acmag] = 1
  alter @vin[acmag] = 1
  ac dec 20 1 1e9
  let vxc1 = (v(oxp) + v(oxn))/2
  let ixc1 = (i(vip) + i(vin))/2
  set cmv = $curplot
  alter @vip[acmag] = 0
  alter @vin[acmag] = 0
  alter @iip[acmag] = 1
  alter @iin[acmag] = 1
  ac dec 20 1 1e9
  let vxc2 = (v(oxp) + v(oxn))/2
  let ixc2 = (i(vip) + i(vin))/2
  let tc = -1/(1 - 1/(2*({$cmv}.ixc1*vxc2 - {$cmv}.vxc1*ixc2) + {$cmv}.vxc1 + ixc2))
  let tcmag = mag(tc)
  let tcph = 180/pi*cph(tc)
  if st = 1
    wrdata loop_cm1.txt tcmag tcph
  else
    wrdata loop_cm2.txt tcmag tcph
  end
  meas ac ugf_c when tcmag=1 fall=1
  meas ac ph_c find tcph at=ugf_c
  meas ac t10_c find tcmag at=10
  let pm_c = 180 + ph_c
  let tc_db = 20*log10(t10_c)
  echo "state $&st: CM loop gain at 10 Hz $&tc_db dB, CM UGF $&ugf_c Hz, CM PM $&pm_c deg"
  let pm_cm_min = min(pm_cm_min, pm_c)
  let ugf_cm_min = min(ugf_cm_min, ugf_c)
  alter @iip[acmag] = 0
  alter @iin[acmag] = 0
  let st = st + 1
end
echo "DM return ratio at 10 Hz (bench DC paths) $&tdc_db dB, beta (C_F) $&beta_cf, loop UGF $&ugfd_mhz MHz, OTA GBW in hold $&gbw_mhz MHz"
let ugfc_mhz = ugf_cm_min/1e6
let valid = gain_ok*op_ok
if cmdev_max > 50
  let valid = 0
end
if valid = 0
  echo "loop: INVALID hold point (CM off VCM or OTA saturated): phase margins zeroed"
  let pm_d = 0
  let pm_cm_min = 0
end
echo "op_cm_dev_mv = $&cmdev_max"
echo "ota_gain_db = $&again_db"
echo "dm_beta = $&beta_cf"
echo "dm_loop_gain_db = $&tloop_db"
echo "dm_loop_ugf_mhz = $&ugfd_mhz"
echo "ota_gbw_mhz = $&gbw_mhz"
echo "ota_pm_deg = $&pm_d"
echo "cmfb_ugf_mhz = $&ugfc_mhz"
echo "cmfb_pm_deg = $&pm_cm_min"
.endc
.end
