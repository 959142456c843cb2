# kaus2d_ota and kaus2d_cmfb

The OTA is a fully differential folded cascode with a PMOS input pair, 200 uA at tt. Its output
common mode is held by a switched-capacitor CMFB, whose C_C (0.2 pF a side) senses the outputs onto
CMC and whose C_S (0.2 pF a side) is refreshed to VCM - VCMREF in every hold phase. Both cells are
drawn in KLayout (layout/kaus2d_ota.py, layout/kaus2d_cmfb.py, `make layout`) and every
sign-off bench simulates them as their extracted netlists. The bias comes from the project's
kaus2d_bias in every bench, never from bench sources.

## 1. Ports

The two cells have the following ports.

| cell | ports |
|---|---|
| kaus2d_ota | INP INN OUTP OUTN CMC VBN VBP VBPC VBNC AVDD VSS |
| kaus2d_cmfb | OUTP OUTN VCM VCMREF CMC PH1 PH1B PH2 PH2B PRE PREB AVDD VSS |

## 2. Sizes

Every group of the OTA is a vector instance of unit devices (xschem/kaus2d_ota.sch), so each unit
draws its own mismatch. All devices are sg13_hv MOS.

| group | instances | W/L (um) | units a side | reason |
|---|---|---|---|---|
| tail | MT[9:0] | 4/2 | 10 in all | 100 uA, 50 uA a side, so each output slews at I_tail/2 |
| input pair | M1[1:0], M2[1:0] | 40/0.5, ng=8 | 2 halves | W/L 160, moderate inversion (gm/Id about 11 at tt), bulk on TAIL for headroom at ss_cold |
| folding sinks | MSP[5:0], MSN[5:0] on VBN, MSPC[3:0], MSNC[3:0] on CMC | 4/4 | 10 | 100 uA = 50 (pair) + 50 (branch); the W/L of the bias unit at four times its area |
| NMOS cascodes | MCP[9:0], MCN[9:0] | 2/1 | 10 | 5 uA each, more gm.ro and less Vdsat than 5 units at 10 uA |
| PMOS cascodes | MPP[4:0], MPN[4:0] | 4/1 | 5 | on VBPC |
| PMOS loads | MLP[4:0], MLN[4:0] | 4/2 | 5 | low gm keeps their offset share near 0.3 mV |

The bias block's replica units that set VCMREF and the sink gate voltage (MNUA, MNUB, MNUE in
kaus2d_bias) are 4u/4u as well, so the sinks carry the unit current at the replica's drain
voltage and CMC settles near VCMREF.

In the CMFB, C_C and C_S are cap_cmim 11.5 x 11.5 um. The output-side plates (SPA, SNA) switch
through transmission gates (NMOS 1u/0.45u, PMOS 2u/0.45u), the CMC-side nodes through NMOS alone
(1u/0.45u), because those nodes sit near 1 V and a PMOS there would leak from its N-well onto CMC
at 125 C. PRE shorts OUTP and OUTN to VCM through 2u/4u gates and charges C_S as well.

## 3. Layout

The OTA is 110.7 x 41.9 um (4634 um2) and the CMFB 27.2 x 41.3 um (1123 um2). Both are rows of the
kit's PCells with straight Metal1 to Metal3 wiring. Their mirror axis is x = 0 in each cell.

![kaus2d_ota](../plots/kaus2d_ota.png)

The OTA's rows, from the bottom:
- the input pair in one row, dummy A B B A dummy (A = M1, B = M2), in its own N-well tied to TAIL,
  with five tail units in an AVDD well on each side;
- the substrate-tie row of the folding sinks, then the 20 sinks with a dummy at each end in one
  row;
- the 20 NMOS cascodes with dummies, centred above the sinks, and their own substrate-tie row on the
  far side;
- the PMOS cascodes and loads in one AVDD well, with the N-well tie row on top.

Every row places its units P N N P P N N P P N outward from the axis and mirrors that order on the
other side, so each side's centroid, and that of each sink bias group (VBN and CMC), lies on the
axis. The PMOS cascode and load units are drawn as two 2u halves each, because five whole units a
side cannot be centred in one row. The extracted netlist keeps the halves, so the simulated loads
are 2u devices in parallel and differ slightly from the 4u schematic units (section 4). FP and FN,
and OUTP and OUTN, cannot be exact mirror images, because P units stand on both sides of the axis.
The track order was chosen instead to balance their wiring, which extracts as shown below
(`signoff extract signoff/kaus2d_amp.toml`, capacitance only).

| nets | extracted wiring capacitance (fF) |
|---|---|
| FP / FN | 43.6 / 44.9 |
| OUTP / OUTN | 23.8 / 24.2 |
| LP / LN | 22.3 / 22.7 |
| INP / INN | 13.5 / 13.9 |

![kaus2d_cmfb](../plots/kaus2d_cmfb.png)

The CMFB places C_S in the bottom row and C_C in the top row, each pair split about the axis, with
the switches between them: a substrate-tie row, the NMOS row, the source and drain tracks, then the
PMOS row in one N-well with its tie row. Each NMOS sits under the PMOS it pairs with, and the four
CMC-side NMOS sit beside the axis. The top plates of C_C (CMC) and C_S (SB) are joined across the
axis on TopMetal1. CMC extracts at 7.1 fF in all, of which about 5 fF belongs to the two C_C
themselves; OUTP and OUTN extract at 8.15 fF each, equal term by term.

Both cells pass the kit's DRC deck and match their schematics in LVS (`signoff run
signoff/kaus2d_amp.toml`). The project's own rule script, layout/rules.py, finds no LU.b or
wide-metal spacing violation in either (`make test` runs it). Every N+ area of the OTA's sinks
lies within 20 um of a substrate tie only because of the sinks' own tie row. The planted fault
ota_no_sink_ties leaves that row out, and rules.py reports LU.b for the far sinks, 21.9 to 35.1 um
from a tie, while LVS still matches.

## 4. Figures

The hold loop (benches/loop.sp) breaks the loop at the OTA outputs (Tian's method) with C_F, C_I
and the 2 pF next stage in place. The figures below come from `signoff run signoff/kaus2d_amp.toml`
on commit ac5aa13's layouts, with the OTA and CMFB extracted and the bias from its schematic.
dm_loop_gain_db is A at 10 Hz times beta at 10 kHz, where C_F and C_I set the feedback.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota_pm_deg (row: at least 60) | 88.2 | 88.4 | 87.7 |
| cmfb_pm_deg, worst of both phase states (row: at least 55) | 88.5 | 88.7 | 88.0 |
| dm_loop_ugf_mhz | 15.5 | 12.9 | 19.1 |
| ota_gbw_mhz, OTA in hold | 32.8 | 27.1 | 40.8 |
| ota_gain_db, 10 Hz | 80.1 | 81.2 | 70.0 |
| dm_beta | 0.471 | 0.474 | 0.467 |
| dm_loop_gain_db | 73.6 | 74.8 | 63.4 |
| cmfb_ugf_mhz | 6.1 | 5.5 | 6.3 |
| op_cm_dev_mv (project row: at most 50) | 7.06 | 6.39 | 1.85 |

The operating point's common mode sits 7.06 mV from VCM at tt with the extracted cells, against
0.61 mV on the schematics, mostly because the loads are simulated as 2u halves. Both are far inside
the 50 mV row.

The open-loop bench (benches/ota_ac.sp) reads device operating points by instance name, which only
the schematic keeps, so it runs on the schematics (`make amp-schematic`, commit ac5aa13). The
schematics of the drawn cells carry no wire loads, because their estimates were taken out when the
cells were drawn. The loop figures of the same run are within 0.6 degree and 0.6 dB of the
extracted ones above.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_db, outputs at VCM | 80.2 | 81.3 | 70.3 |
| gain_min04_db, each output at VCM +/- 0.4 V | 77.6 | 77.1 | 66.7 |
| gain_min_db, each output at VCM +/- 0.5 V | 74.5 | 71.2 | 63.0 |
| gbw_mhz | 33.6 | 27.7 | 42.0 |
| slew_out_vus, per output | 18.8 | 12.3 | 32.3 |
| iavdd_ua, OTA | 202 | 147 | 317 |
| sink_margin_v, least Vds - Vdsat of the sinks | 0.333 | 0.476 | 0.106 |
| cmc_v | 1.056 | 1.058 | 1.124 |
| sig_ota_mv, input-referred hand sum | 1.32 | 1.29 | 1.40 |

## 5. Offset

The output offset before trim is read by the offset bench (benches/offset.sp, kaus2d_core with
VIN = VCM) over fixed-seed mismatch samples at tt. The specification allows +/-20 mV at 3 sigma
about the mean; the design aims at +/-14 mV, to leave room for gradients that no simulation shows.

| run | netlists | samples | mean (mV) | sigma (mV) | 3 sigma about the mean (mV) |
|---|---|---|---|---|---|
| CI run on dda453f, 2u/2u sinks | schematic, with wire estimates | 30 | -0.63 | 5.18 | -16.17 / +14.92 |
| `signoff sim signoff/kaus2d.toml offset --samples 30`, 4u/4u sinks, schematics of 1264863 | schematic | 30 | -0.15 | 4.19 | -12.73 / +12.44 |
| the same on ac5aa13, OTA and CMFB extracted | extracted OTA and CMFB | 30 | 0.37 | 3.18 | -9.18 / +9.92 |
| `make mismatch` (seed 20261) on commit ac5aa13 | extracted OTA and CMFB | 200 | -0.09 | 2.65 | -8.02 / +7.85 |
| `make mismatch` (seed 20261) on commit f7e62e4 | every analog leaf extracted | 200 | -0.16 | 2.71 | -8.29 / +7.97 |

The split by device group (`make offset-split`, benches/offset_split.py) runs the same bench with
the kit's mismatch switched off (mm_ok=0) on every device but one group's, 30 samples each, on the
schematics.

| group | devices with mismatch | mean (mV) | sigma (mV) | 3 sigma (mV) |
|---|---|---|---|---|
| pair | M1, M2 | 0.27 | 2.63 | 7.89 |
| sinks | MSP, MSPC, MSN, MSNC | -0.07 | 1.07 | 3.20 |
| cascodes_loads | MCP, MCN, MPP, MPN, MLP, MLN | 0.01 | 0.65 | 1.94 |
| tail | MT | -0.08 | 0.00 | 0.00 |
| switches_s2_s4 | S2p, S2n and the four S4 units | -0.08 | 0.04 | 0.11 |
| switches_s1_s3 | every other transmission gate | -0.08 | 0.00 | 0.00 |
| cmfb | kaus2d_cmfb | -0.08 | 0.00 | 0.00 |
| capacitors | C_I and C_F | -0.09 | 0.01 | 0.03 |
| bias_clocks | kaus2d_bias, kaus2d_clkgen, kaus2d_lsup | -0.08 | 0.00 | 0.01 |
| all | every group at once | -0.16 | 4.19 | 12.58 |

The root sum of the groups' sigmas is 2.91 mV, against 4.19 mV for the run with every group on.
That run reads the same mean and sigma as the whole schematic run above, although its single
values differ. Each run draws its own values, so the groups cannot be added sample by sample. The
gap is larger than the scatter of a 30-sample sigma (about 13 % at one standard error) would lead
one to expect, and it is not explained. The 200-sample run on the extracted core (2.65 mV) lies
near the root sum.

The pair is the largest term, then the sinks. S2 and S4 inject charge onto the summing nodes and
the shorted input plates, but their mismatch adds only 0.04 mV. The 4u/4u sinks took the sink term from
about 1.24 to 0.60 mV input-referred (hand sum), which brought the 30-sample 3 sigma from
-16.2/+14.9 mV to -12.7/+12.4 mV on the schematic. The extracted core reads less than the
schematic. A likely cause, not run on its own: Magic extracts each finger of the pair as its own
device with its own draw, so the kit's 3 nm length draw averages over eight fingers a half.
