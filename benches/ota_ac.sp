kaus2d ota_ac bench
* ----------------------------------------------------------------------------------------------
* ota_ac.sp    Open-loop OTA with its CMFB in hold
* ----------------------------------------------------------------------------------------------
.param cmim1_w=25.8u cload_w=36.5u
.param dvp=0
.options method=gear reltol=1e-4 itl1=1000
Vavdd avdd 0 {vdd}
Vss vss 0 0
Vota avdd avdd_ota 0
Vvcms vcms 0 1.5
Rvcm vcms vcm 100

* ---- bias: the project's bias block, powered up (PD low, PDB high) ----
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Xbias pd pdb vbp vbpc vbnc vcmref avdd vss kaus2d_bias

* ---- CMFB phases: hold (PH2 high), through 1 kohm ----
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

* ---- loads as in hold ----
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

* ---- bench-only DC feedback (inductors) and AC drive (1 F) ----
* Each output feeds the opposite input through 1e9 H and a source dv, so at DC the OTA sits at
* OUTP - OUTN = 2 dv with its input CM at VCM, and at AC the loop is open.
Vdvp outp fbp {dvp}
Lfp fbp inn 1e9
Vdvn fbn outn {dvp}
Lfn fbn inp 1e9
Cacp inp acp 1
Cacn inn acn 1
Vacp acp 0 dc 0 ac 0.5 pwl(0 0 20n 0 22n 0.3
+ 1000n 0.3 1000.25n 0.225 1000.5n 0.15 1000.75n 0.075 1001n 0
+ 1001.25n -0.075 1001.5n -0.15 1001.75n -0.225 1002n -0.3 2000n -0.3
+ 2000.25n -0.225 2000.5n -0.15 2000.75n -0.075 2001n 0 2001.25n 0.075
+ 2001.5n 0.15 2001.75n 0.225 2002n 0.3)
Vacn acn 0 dc 0 ac 0.5 180 pwl(0 0 20n 0 22n -0.3
+ 1000n -0.3 1000.25n -0.225 1000.5n -0.15 1000.75n -0.075 1001n 0
+ 1001.25n 0.075 1001.5n 0.15 1001.75n 0.225 1002n 0.3 2000n 0.3
+ 2000.25n 0.225 2000.5n 0.15 2000.75n 0.075 2001n 0 2001.25n -0.075
+ 2001.5n -0.15 2001.75n -0.225 2002n -0.3)

* ---- CMFB DC paths: CMC = VCMREF + (output CM - VCM) ----
Ecp outp ccp vcm vcmref 1
Rcp ccp cmc 1G
Ecn outn ccn vcm vcmref 1
Rcn ccn cmc 1G

.control
set noaskquit
let gain_db = 0
let gain_min_db = 999
let gain_min04_db = 999
let gbw_mhz = 0
let iavdd_ua = 0
let vos_in_mv = 0
let sig_pair_mv = 0
let sig_sink_mv = 0
let sig_load_mv = 0
let sig_ota_mv = 0
let slew_diff_vus = 0
let slew_out_vus = 0
let cmdev_mv = 0
let sink_margin_v = 0
let cmc_v = 0
let k = 0
* ---- operating point at the output CM, offset by group ----
op
let iavdd_ua = 1e6*i(vota)
let vos_in_mv = -1000*(v(inp) - v(inn))
let cmdev_mv = 1000*abs((v(outp) + v(outn))/2 - v(vcm))
let gp = @n.xota.xm1_0.nsg13_hv_pmos[gm] + @n.xota.xm1_1.nsg13_hv_pmos[gm]
let idp = @n.xota.xm1_0.nsg13_hv_pmos[ids] + @n.xota.xm1_1.nsg13_hv_pmos[ids]
let gs = @n.xota.xmsp_0.nsg13_hv_nmos[gm]
let ids = @n.xota.xmsp_0.nsg13_hv_nmos[ids]
let gl = @n.xota.xmlp_0.nsg13_hv_pmos[gm]
let idl = @n.xota.xmlp_0.nsg13_hv_pmos[ids]
* device counts and sizes (per separate instance) as drawn in kaus2d_ota
let npair = 2
let wpair = 40
let lpair = 0.5
let nsink = 6
let wsink = 2
let lsink = 7
let nload = 2
let wload = 4
let lload = 4
* per instance: Vth sigma A_vt/sqrt(WL); current-factor sigma from A_beta/sqrt(WL) and the kit's
* 3 nm width and length draws (3n/W, 3n/L); separate units of a group average, both sides differ
let bp = sqrt((0.4/100)^2/(wpair*lpair) + (3e-3/wpair)^2 + (3e-3/lpair)^2)
let sp_vt = 4.5e-3/sqrt(wpair*lpair*npair)
let sp_b = (idp/gp)*bp/sqrt(npair)
let sig_pair_mv = 1000*sqrt(2)*sqrt(sp_vt^2 + sp_b^2)
let bs = sqrt((0.5/100)^2/(wsink*lsink) + (3e-3/wsink)^2 + (3e-3/lsink)^2)
let ss_vt = 7e-3/sqrt(wsink*lsink)/sqrt(nsink)
let ss_b = (ids/gs)*bs/sqrt(nsink)
let sig_sink_mv = 1000*sqrt(2)*sqrt(ss_vt^2 + ss_b^2)*(nsink*gs/gp)
let bl = sqrt((0.4/100)^2/(wload*lload) + (3e-3/wload)^2 + (3e-3/lload)^2)
let sl_vt = 4.5e-3/sqrt(wload*lload)/sqrt(nload)
let sl_b = (idl/gl)*bl/sqrt(nload)
let sig_load_mv = 1000*sqrt(2)*sqrt(sl_vt^2 + sl_b^2)*(nload*gl/gp)
let sig_ota_mv = sqrt(sig_pair_mv^2 + sig_sink_mv^2 + sig_load_mv^2)
let gmid_pair = gp/idp
* sink headroom: Vds - Vdsat of one unit of each sink group
let mg1 = @n.xota.xmsp_0.nsg13_hv_nmos[vds] - @n.xota.xmsp_0.nsg13_hv_nmos[vdss]
let mg2 = @n.xota.xmsn_0.nsg13_hv_nmos[vds] - @n.xota.xmsn_0.nsg13_hv_nmos[vdss]
let mg3 = @n.xota.xmspc_0.nsg13_hv_nmos[vds] - @n.xota.xmspc_0.nsg13_hv_nmos[vdss]
let mg4 = @n.xota.xmsnc_0.nsg13_hv_nmos[vds] - @n.xota.xmsnc_0.nsg13_hv_nmos[vdss]
let sink_margin_v = min(min(mg1, mg2), min(mg3, mg4))
let cmc_v = v(cmc)
let gm_pair_us = 1e6*gp
echo "pair gm $&gm_pair_us uS a side, gm/Id $&gmid_pair; sink unit gm $&gs S at $&ids A; load unit gm $&gl S at $&idl A"
* ---- open-loop AC at VCM and over the output range ----
foreach dv 0 0.4 -0.4 0.5 -0.5
  alterparam dvp = $dv
  reset
  ac dec 20 1 1e9
  let vid = v(inp) - v(inn)
  let ad = mag((v(outp) - v(outn))/vid)
  let ap = 2*mag(v(outp)/vid)
  let an = 2*mag(v(outn)/vid)
  meas ac ad10 find ad at=10
  meas ac ap10 find ap at=10
  meas ac an10 find an at=10
  let ap_db = 20*log10(ap10)
  let an_db = 20*log10(an10)
  let ad_db = 20*log10(ad10)
  echo "dv = $dv V (OUTP - OUTN = 2 dv): differential $&ad_db dB, OUTP $&ap_db dB, OUTN $&an_db dB"
  if k = 0
    meas ac fu when ad=1 fall=1
    let gbw_mhz = fu/1e6
    let gain_db = ad_db
  else
    let gain_min_db = min(gain_min_db, min(ap_db, an_db))
    if k < 3
      let gain_min04_db = min(gain_min04_db, min(ap_db, an_db))
    end
  end
  let k = k + 1
end
* ---- slew: 0.6 V differential input steps, open loop: up at 20 ns (from VCM), down at 1002 ns,
* up at 2002 ns; both rates are taken from rail to rail, between -0.5 V and +0.5 V differential.
* The two later edges have a PWL corner every eighth, which keeps the step small across them at
* ss_cold, where a plain 2 ns edge stopped the run with 'timestep too small' ----
alterparam dvp = 0
reset
tran 0.5n 2700n
let vod = v(outp) - v(outn)
meas tran tr1 when vod=-0.5 rise=1
meas tran tr2 when vod=0.5 rise=2
meas tran tf1 when vod=0.5 fall=1
meas tran tf2 when vod=-0.5 fall=1
let sr_r = 1/(tr2 - tr1)/1e6
let sr_f = 1/(tf2 - tf1)/1e6
let slew_diff_vus = min(sr_r, sr_f)
let slew_out_vus = slew_diff_vus/2
echo "differential slew: rising $&sr_r V/us, falling $&sr_f V/us"
echo "gain_db = $&gain_db"
echo "gain_min_db = $&gain_min_db"
echo "gain_min04_db = $&gain_min04_db"
echo "gbw_mhz = $&gbw_mhz"
echo "slew_diff_vus = $&slew_diff_vus"
echo "slew_out_vus = $&slew_out_vus"
echo "iavdd_ua = $&iavdd_ua"
echo "cm_dev_mv = $&cmdev_mv"
echo "sink_margin_v = $&sink_margin_v"
echo "cmc_v = $&cmc_v"
echo "vos_in_mv = $&vos_in_mv"
echo "sig_pair_mv = $&sig_pair_mv"
echo "sig_sink_mv = $&sig_sink_mv"
echo "sig_load_mv = $&sig_load_mv"
echo "sig_ota_mv = $&sig_ota_mv"
.endc
.end
