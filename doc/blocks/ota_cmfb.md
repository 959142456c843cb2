# kaus2d_ota and kaus2d_cmfb

The OTA is a fully differential folded cascode with a PMOS input pair, drawing 12 bias units (about
66 uA) at tt. Its output common mode is held by a switched-capacitor CMFB, whose C_C (0.2 pF a side)
senses the outputs onto CMC and whose C_S (0.2 pF a side) is refreshed to VCM - VCMREF in every hold
phase. Each output carries 1 pF to VSS inside the OTA, which sets the hold bandwidth and with it the
OTA's share of the output noise. Both cells are drawn in KLayout (layout/kaus2d_ota.py,
layout/kaus2d_cmfb.py, `make layout`) and every sign-off bench simulates them as their extracted
netlists. The bias comes from the project's kaus2d_bias in every bench, never from bench sources.

## 1. Ports

The two cells have the following ports.

| cell | ports |
|---|---|
| kaus2d_ota | INP INN OUTP OUTN CMC VBN VBP VBPC VBNC AVDD VSS |
| kaus2d_cmfb | OUTP OUTN VCM VCMREF CMC PH1 PH1B PH2 PH2B PRE PREB AVDD VSS |

## 2. Sizes

Every transistor group of the OTA is a vector instance of unit devices (xschem/kaus2d_ota.sch), so
each unit draws its own mismatch. All devices are sg13_hv MOS. I_U is the bias unit current, 5.44 uA
at tt, 4.03 uA at ss_cold and 8.19 uA at ff_hot.

| group | instances | W/L (um) | units a side | reason |
|---|---|---|---|---|
| tail | MT[7:0] | 4/4 | 8 in all | two thirds of the OTA current flow in the pair, whose gm sets the noise factor |
| input pair | M1[1:0], M2[1:0] | 40/0.5, ng=8 | 2 halves | W/L 160 at 4 I_U a side, weak to moderate inversion; bulk on TAIL for headroom at ss_cold |
| folding sinks | MSP[3:0], MSN[3:0] on VBN, MSPC[1:0], MSNC[1:0] on CMC | 2/7 | 6 | 4 I_U for the pair and 2 I_U for the branch; W/L 0.29 gives gm/Id about 3 |
| NMOS cascodes | MCP[5:0], MCN[5:0] | 2/1 | 6 | I_U/3 each, low Vdsat for the low output edge |
| PMOS cascodes | MPP[1:0], MPN[1:0] | 4/1 | 2 | on VBPC |
| PMOS loads | MLP[1:0], MLN[1:0] | 4/4 | 2 | half of I_tail/2, so the sinks carry 6 units and not 8 |
| output capacitors | COP, CON | cap_cmim 25.8 x 25.8 | 1 pF | hold bandwidth, so integrated noise |

The bias block's replica units that set VCMREF (MNUA) and sink the VBPC stack (MNUE1-3) are the
2u/7u sink unit, and its mirror units (MP1, MP2, MPA, MPV1, MPV2) the 4u/4u PMOS unit, so the sinks
and the tail and loads carry I_U at the replicas' drain voltages and CMC settles near VCMREF. The
sinks' drains sit at VBNC less a cascode Vgs, and VBNC comes from a long diode in the bias, so their
margin to saturation follows their own Vdsat over the corners (doc/blocks/bias.md).

With loads of 2 units against a tail of 8, the outputs slew at 2 and 4 units when the pair is fully
steered. The difference slews at 3 units a side on average, and the common mode dips by one unit
a side until the CMFB restores it. The noise of the sinks and loads, referred to the pair, falls by
a third against equal loads, and the pair gains a third in gm at the same current.

In the CMFB, C_C and C_S are cap_cmim 11.5 x 11.5 um. The output-side plates (SPA, SNA) switch
through transmission gates (NMOS 1u/0.45u, PMOS 2u/0.45u), the CMC-side nodes through NMOS alone
(1u/0.45u), because those nodes sit near 1 V and a PMOS there would leak from its N-well onto CMC
at 125 C. PRE shorts OUTP and OUTN to VCM through 2u/4u gates and charges C_S as well. The CMFB
was not changed in this stage.

## 3. Layout

The OTA is 112.8 x 39.9 um (4499 um2) and the CMFB 27.2 x 41.3 um (1123 um2). Both are rows of the
kit's PCells with straight Metal1 to Metal3 wiring. Their mirror axis is x = 0 in each cell.

![kaus2d_ota](../plots/kaus2d_ota.png)

The OTA's rows, from the bottom:
- the input pair in one row, dummy A B B A dummy (A = M1, B = M2), in its own N-well tied to TAIL,
  with four tail units in an AVDD well on each side;
- the substrate-tie row of the folding sinks, then the 12 sinks with a dummy at each end in one
  row;
- the 12 NMOS cascodes with dummies, centred above the sinks, and their own substrate-tie row on the
  far side;
- the PMOS cascodes and loads in one AVDD well, with the N-well tie row on top.

The NMOS rows place their units P N N P P N outward from the axis and the PMOS rows P N N P, and the
left half mirrors the right, so each side's centroid, and that of each sink bias group (VBN and CMC),
lies on the axis. The PMOS cascode and load units are drawn as two 2u halves each, as before. The
2u/7u sinks make the sink row the widest, and the two output capacitors lie over its outer parts,
one a side, with their plates brought out at the cell's edge: the bottom plate (VSS) on a stack to
the sinks' tie track and the top plate on TopMetal1 to a stack on its output track. Under them the
wiring stays on Metal1 to Metal3. The extracted wiring capacitance of the OTA is 279 fF
(`signoff extract signoff/kaus2d_amp.toml`, capacitance only), of which the nets below carry the
amounts listed.

| nets | extracted wiring capacitance (fF) |
|---|---|
| FP / FN | 33.3 / 35.7 |
| OUTP / OUTN | 21.4 / 21.0 |
| LP / LN | 11.7 / 9.7 |
| INP / INN | 13.5 / 13.9 |

![kaus2d_cmfb](../plots/kaus2d_cmfb.png)

The CMFB places C_S in the bottom row and C_C in the top row, each pair split about the axis, with
the switches between them: a substrate-tie row, the NMOS row, the source and drain tracks, then the
PMOS row in one N-well with its tie row. Each NMOS sits under the PMOS it pairs with, and the four
CMC-side NMOS sit beside the axis. The top plates of C_C (CMC) and C_S (SB) are joined across the
axis on TopMetal1.

Both cells pass the kit's DRC deck and match their schematics in LVS (46 devices and 11 ports for
the OTA). The project's own rule script, layout/rules.py, finds no LU.b or wide-metal spacing
violation in either. Every N+ area of the OTA's sinks lies within 20 um of a substrate tie only
because of the sinks' own tie row. The planted fault ota_no_sink_ties leaves that row out, and
rules.py reports LU.b for the outer sinks, 20.8 to 43.0 um from a tie, while LVS still matches.
`signoff run --release signoff/kaus2d_amp.toml` on the work tree of this stage passes: lock, DRC,
LVS and extraction of the three drawn cells, the phase-margin row (88.26 to 88.66 deg) and the
fault ota_no_sink_ties.

## 4. Figures

The hold loop (benches/loop.sp) breaks the loop at the OTA outputs (Tian's method) with C_F, C_I
and the 2 pF next stage in place. The figures below come from `signoff sim signoff/kaus2d.toml loop`
at each corner with every analog leaf extracted (run folders build/amp/x1_loop_tt,
x6_loop_ss_cold and x6_loop_ff_hot). dm_loop_gain_db is A at 10 Hz times beta at 10 kHz.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota_pm_deg (row: at least 60) | 88.50 | 88.66 | 88.26 |
| cmfb_pm_deg, worst of both phase states (row: at least 55) | 90.03 | 90.09 | 89.99 |
| dm_loop_ugf_mhz | 6.50 | 5.51 | 7.94 |
| ota_gbw_mhz, OTA in hold | 13.8 | 11.6 | 17.0 |
| ota_gain_db, 10 Hz | 83.1 | 85.1 | 79.2 |
| dm_beta | 0.472 | 0.474 | 0.468 |
| dm_loop_gain_db | 76.6 | 78.6 | 72.6 |
| cmfb_ugf_mhz | 1.16 | 1.04 | 1.25 |
| op_cm_dev_mv (project row: at most 50) | 2.56 | 2.90 | 8.53 |

The output capacitors and the smaller CMC share (2 of 6 sink units) bring the CMFB's unity gain from
about 6 MHz to about 1.1 MHz. The CMFB refreshes CMC in every hold phase, and the settling figures
below show no common-mode error.

| figure | tt | ss_cold | ff_hot | run folder |
|---|---|---|---|---|
| settling error at 450 ns, 1.6 V differential step (%, row: at most 0.05) | 3.19e-5 | 8.25e-4 | 2.17e-4 | build/amp/x4_settle_tt, x3_settle_ss_cold, x6_settle_ff_hot |
| single-ended THD (dBc, row: at most -60) | | -70.80 | | build/amp/x3_thd_ss_cold |

The single-ended THD at ss_cold was -70.76 dBc before this stage (CI run on fd6fc30) and reads
-70.80 dBc now. The whole S/H draws 92.7 uA at tt (`signoff sim signoff/kaus2d.toml power`,
build/amp/x8_power_tt), of which the OTA takes 66.0 uA (ota_ac below).

The runs of this section were made on commit 6c21bc4, with R1 at 11.8 um and I_U 5.49 uA at tt.
R1 was then lengthened to 11.87 um (doc/blocks/bias.md), and the CI run on commit d08a4ea reads
92.0 uA at tt with the OTA at 65.9 uA by the power bench's split (doc/datasheet.md, section 4),
settling at most 5.6e-4 % (ss_cold), THD -70.75 dBc at ss_cold and the phase margins within
0.01 deg of the table above. The model's noise estimate,
which takes the OTA in hold from benches/model_noise.sp, is listed below (`signoff sim
signoff/kaus2d.toml model`, build/amp/x8_model_tt, x8_model_ss_cold and x8_model_ff_hot).

| figure (model, extracted leaves) | tt | ss_cold | ff_hot |
|---|---|---|---|
| S2 kT/C sampled on the summing nodes (uVrms) | 132.6 | 111.1 | 161.7 |
| OTA in hold, 1 kHz to 1 GHz (uVrms) | 77.6 | 65.3 | 94.6 |
| total (uVrms, project row noise_goal: at most 190 at ff_hot) | 153.7 | 128.9 | 187.4 |
| model gain error (%, row: -0.1 to +0.1) | +0.0028 | -0.0010 | -0.0048 |

Before this stage the OTA's share at ff_hot was about 133 uVrms and the total 209.3 uVrms.

The open-loop bench (benches/ota_ac.sp) reads device operating points by instance name, which only
the schematic keeps, so it runs on the schematics (`make amp-schematic`). Its slew run steps the
inputs at 20 ns, 1 us and 2 us, since the outputs now take more than 300 ns from rail to rail.

The figures below are from `signoff sim benches/amp_schematic.toml ota_ac --schematic`, one corner
a run (run folders build/amp/f_ac_tt, f_ac_ss_cold and f_ac_ff_hot).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_db, outputs at VCM | 83.3 | 85.3 | 79.3 |
| gain_min04_db, each output at VCM +/- 0.4 V | 82.2 | 84.3 | 67.2 |
| gain_min_db, each output at VCM +/- 0.5 V | 81.2 | 81.9 | 56.2 |
| gbw_mhz | 14.0 | 11.8 | 17.3 |
| slew_diff_vus, differential | 6.13 | 3.96 | 11.6 |
| iavdd_ua, OTA | 66.0 | 48.8 | 99.7 |
| pair gm/Id | 15.1 | 18.9 | 11.2 |
| sink Vdsat (V) | 0.49 | 0.40 | 0.67 |
| sink_margin_v, least Vds - Vdsat of the sinks | 0.150 | 0.121 | 0.229 |
| cmc_v | 1.235 | 1.207 | 1.364 |
| sig_ota_mv, input-referred hand sum | 1.15 | 1.12 | 1.20 |

At ff_hot the sinks' drains sit at 0.90 V, so an output at VCM - 0.5 V leaves the NMOS cascode in
its linear region and the gain falls to 56 dB there; at the 0.4 V full-scale swing it is 67 dB, and
the model's gain error at ff_hot is -0.0048 % against the +/-0.1 % row.

## 5. Offset

The output offset before trim is read by the offset bench (benches/offset.sp, kaus2d_core with
VIN = VCM) over fixed-seed mismatch samples at tt. The specification allows +/-20 mV at 3 sigma
about the mean; the design aims at +/-15 mV, to leave room for gradients that no simulation shows.

| run | netlists | samples | mean (mV) | sigma (mV) | 3 sigma about the mean (mV) |
|---|---|---|---|---|---|
| CI run on fd6fc30, 20 units at 10 uA | every analog leaf extracted | 30 | -0.59 | 2.72 | -8.76 / +7.58 |
| `signoff sim signoff/kaus2d.toml offset --samples 30`, 12 units at 5.5 uA (build/amp/x7_offset_tt) | every analog leaf extracted | 30 | 1.09 | 2.80 | -7.32 / +9.49 |

The earlier runs and the split by device group (`make offset-split`) were made on the 20-unit
design and were not run again on this one.
