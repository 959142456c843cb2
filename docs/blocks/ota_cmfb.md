# kaus2d_ota and kaus2d_cmfb: design notes

Cells: `xschem/kaus2d_ota.sch` (ports `INP INN OUTP OUTN CMC VBN VBP VBPC VBNC AVDD VSS`) and
`xschem/kaus2d_cmfb.sch` (ports `OUTP OUTN VCM VCMREF CMC PH1 PH1B PH2 PH2B PRE PREB AVDD VSS`).
Benches: `benches/ota_ac.sp` (open loop) and `benches/loop.sp` (hold loop, Tian). Both are biased by
the project's `kaus2d_bias` (PD low). All figures below come from the schematic netlists
(`make build/xschem/kaus2d_ota.spice`, `kaus2d_cmfb.spice`, `kaus2d_bias.spice`, wire-load
estimates included), run with `signoff sim` on a scratch configuration listing
`kaus2d_ota`, `kaus2d_cmfb` and `kaus2d_bias`. Run times: loop about 4 s, ota_ac about 10 s a corner.

## kaus2d_ota: sizes and why
Fully differential folded cascode, PMOS input, 200 uA at tt (10 uA units from the bias convention).
- Tail: 10 MPU units (w=4u l=2u) on VBP, 100 uA, 50 uA a side.
- Input pair: each side two separate halves of w=40u l=0.5u ng=8 (40 um2 a side, ABBA later), bulk
  on TAIL (no body effect: tail headroom at ss_cold 3.0 V). W/L 160 a side puts the pair in moderate
  inversion: gm/Id 11.6 (tt), 14.5 (ss_cold), 8.5 (ff_hot).
- Folding sinks: 10 MNU units (w=2u l=2u) a side, 100 uA = 50 (pair) + 50 (branch); 6 on VBN
  (VCMREF at the core level), 4 on CMC. Separate units: their Vth draws average.
- NMOS cascodes: 10 MNC units (w=2u l=1u) a side on VBNC, sharing the 50 uA branch (5 uA each): more
  gm.ro than 5 units at 10 uA (+1.4 dB at the centre, tt) and less Vdsat. Side effect: at 5 uA a unit
  their Vgs is lower, so the MNU drains sit about 60-90 mV above the bias block's replica (0.75 V
  against 0.69 V at tt).
- PMOS cascode loads: 5 MPU units (w=4u l=2u) on VBP under 5 MPC units (w=4u l=1u) on VBPC, 50 uA a
  side. Branch current = I_tail/2, so when the pair is fully steered each output sources or sinks
  I_tail/2: both outputs slew alike.
- Estimated wire loads (cparasitic): 15 fF on each input and folding node, 30 fF on each output,
  5 fF on each cascode node, 10 fF on TAIL.

## kaus2d_cmfb: sizes and why
- C_C = 0.2 pF (cap_cmim 11.5u x 11.5u) from each output to CMC; bottom plate on the output (driven),
  top plate on CMC (the high-impedance node). Bottom-plate parasitic estimate 3 fF each.
- C_S = 0.2 pF each, top plates joined at SB. C_S is charged to VCM - VCMREF in PH2 (hold) and put in
  parallel with C_C in PH1 (sample). Why this way round: in hold, the phase that is settled and read,
  the OTA sees only C_C on its outputs, and the charge-sharing kick of the refresh lands in the
  sample phase, where the outputs are reset anyway. C_S = C_C refreshes C_C's charge about halfway
  each period.
- Switches: TGs (NMOS 1u/0.45u, PMOS 2u/0.45u) on the output-side plates (SPA, SNA: to OUTP/OUTN in
  PH1, to VCM in PH2 or PRE); NMOS-only 1u/0.45u on the CMC-side nodes (SB to CMC in PH1, SB to VCMREF
  in PH2 or PRE, CMC to VCMREF in PRE): those nodes sit at 0.95-1.15 V, where an NMOS has about 1.8 V
  of drive, and no PMOS n-well junction leaks from AVDD onto CMC at 125 C. PRE: OUTP and OUTN to VCM
  through TGs of 2u/4u, CMC to VCMREF, and C_S charged to VCM - VCMREF (review R4).
- Estimated wire loads: 5 fF on CMC, 3 fF on SB.

## Offset by device group (review R1), input-referred sigma
Hand sum (ota_ac.sp, from the operating point's gm and current and the kit's mismatch parameters:
hv NMOS 7 mV.um and 0.5 %.um, hv PMOS 4.5 mV.um and 0.4 %.um, plus the kit's 3 nm width and length
draws per instance). sigma_group = sqrt(2) x (gate-referred sigma of one side's units, averaged over
the separate units) x (group gm / pair gm). Cascodes are left out (their mismatch is divided by their own gain).

| group | budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| input pair (sig_pair_mv) | 1.3 | 1.13 | 1.09 | 1.23 |
| NMOS folding sinks (sig_sink_mv) | 1.3 | 1.24 | 1.26 | 1.17 |
| PMOS loads (sig_load_mv) | 0.8 | 0.31 | 0.32 | 0.31 |
| whole OTA (sig_ota_mv) | 2.0 | 1.71 | 1.69 | 1.73 |

Mismatch check: a 30-sample fixed-seed mismatch run at tt (scratch bench: the ota_ac circuit, .op
only, input-referred offset) gave a sigma of 1.95 mV (30 samples, so about +/- 0.25 mV of scatter).
That is inside the 2.0 mV budget, but only just.

## Figures (schematic)
ota_ac.sp (open loop, outputs loaded as in hold: 2 pF + C_F in series with C_I + C_C):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_db, outputs at VCM | 76.7 | 78.0 | 69.7 |
| gain, each output at VCM +/- 0.4 V | 72.6 | 73.5 | 62.7 |
| gain_min_db, each output at VCM +/- 0.5 V | 66.9 | 66.3 | 56.1 |
| gbw_mhz (open loop, about 2.7 pF) | 32.7 | 27.1 | 40.6 |
| slew_diff_vus (differential) | 35.5 | 23.6 | 60.5 |
| slew_out_vus (per output, half of it) | 17.8 | 11.8 | 30.2 |
| iavdd_ua (OTA) | 199 | 145 | 307 |

loop.sp (hold, loop broken at the OTA outputs, Tian):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota_pm_deg (row 60) | 88.5 | 88.6 | 88.2 |
| ota_ugf_mhz (loop crossover) | 14.9 | 12.4 | 18.2 |
| ota_gbw_mhz (OTA gain T/beta in hold) | 32.2 | 26.7 | 39.9 |
| ota_gain_db | 76.6 | 77.8 | 69.7 |
| cmfb_pm_deg, worst of both phase states (row 55) | 88.8 | 89.1 | 88.4 |
| cmfb_ugf_mhz | 9.9 | 8.7 | 10.7 |
| op_cm_dev_mv (held to 50) | 10.3 | 7.6 | 31.5 |

## Design failures

Moved to docs/design-notes.md, section "OTA and CMFB (kaus2d_ota, kaus2d_cmfb)".

## Open problems
- Gain at each output at VCM +/- 0.5 V is 66.9 dB at tt (72.6 dB at +/- 0.4 V) with the present
  `kaus2d_bias`. The low edge (1.0 V) is set by VBNC: the lowest output is about VBNC - Vth(MNC), and
  at 1.0 V the MNC is at the edge of triode (Vds 0.24 V, Vdsat 0.21 V at tt). With a bench replica
  whose VBNC was 0.1 V lower (1.67 V against the bias block's 1.77 V at tt; same OTA but 3 units on
  CMC and TGs on CMC) the edge read 71.8 dB at tt. Needs VBNC about 0.1-0.15 V lower (MNU drain about
  0.55-0.6 V under a unit MNC at 10 uA), which the convention allows (0.55-0.8 V).
- ff_hot: the bias unit current is 15.3-15.9 uA (1.5 times tt), so the MNU Vdsat is 0.50 V at 0.71
  V of Vds and the MPU Vdsat 0.55 V at 0.70 V of Vsd: gain 69.7 dB at the centre, 56 dB at the
  edges. Either the bias current must rise less with temperature, or the OTA needs longer cascodes
  (not units) or other units.
- ss_cold: the bias unit current is 7.3 uA, so the per-output slew is 11.8 V/us (23.6 V/us
  differential). The hold step at the OTA is 0.8 V differential from the S3 reset, so 23.6 V/us is
  34 ns of slewing. If the 15 V/us budget is per output, the tail and branches need 12 + 6 units
  (about 240 uA at tt, 370 uA at ff_hot).
- The offset sigma (1.95 mV from 30 samples) leaves no margin on the 2.0 mV budget; the pair at
  L = 0.7 um would cut its length-draw term.
- PM is about 88 degrees on both loops at every corner: room to lower the current if needed.
- Not run yet: the CMFB switched in a transient (phases toggling), the PRE preset and release, noise,
  and the layout.

## Tuning (2026-12-24)
No device of `kaus2d_ota` or `kaus2d_cmfb` changed. The bias block changed (docs/blocks/bias.md,
"Tuning"): VBNC 77-117 mV lower (MNX W/L 80) and the VBP/VBPC stacks fed from VCMREF, so the
P and N unit currents agree. ota_ac.sp now also prints `gain_min04_db`, the worst single-output
gain at VCM +/- 0.4 V alone (`gain_min_db` still covers +/- 0.4 V and +/- 0.5 V).
Figures from the schematic netlists, `signoff sim` with a scratch configuration listing
`kaus2d_ota`, `kaus2d_cmfb`, `kaus2d_bias`, options `reltol=1e-4 method=gear`.

| figure (bench) | tt before / after | ss_cold before / after | ff_hot before / after |
|---|---|---|---|
| gain_db, outputs at VCM (ota_ac) | 76.7 / 76.5 | 78.0 / 78.0 | 69.7 / 66.6 |
| gain_min04_db, VCM +/- 0.4 V (ota_ac) | 72.6 / 73.9 | 73.5 / 74.3 | 62.7 / 62.8 |
| gain_min_db, VCM +/- 0.5 V (ota_ac) | 66.9 / 70.7 | 66.3 / 68.9 | 56.1 / 59.0 |
| gbw_mhz (ota_ac) | 32.7 / 33.0 | 27.1 / 27.3 | 40.6 / 40.8 |
| slew_out_vus (ota_ac) | 17.8 / 18.1 | 11.8 / 12.0 | 30.2 / 30.8 |
| iavdd_ua (ota_ac) | 199 / 202 | 145 / 147 | 307 / 318 |
| sig_ota_mv, hand sum (ota_ac) | 1.71 / 1.70 | 1.69 / 1.69 | 1.73 / 1.71 |
| ota_pm_deg (loop) | 88.5 / 88.5 | 88.6 / 88.6 | 88.2 / 88.3 |
| cmfb_pm_deg (loop) | 88.8 / 88.7 | 89.1 / 89.0 | 88.4 / 88.3 |
| op_cm_dev_mv (loop) | 10.3 / 1.8 | 7.6 / 1.8 | 31.5 / 14.2 |

Operating point at ff_hot before the change (scratch copy of the ota_ac deck, .op at each dv):
MNU (folding sink) Vds 0.71 V at Vdsat 0.50 V, MPU load Vsd 0.70 V at Vdsat 0.55 V, and at the
1.07 V output (VCM - 0.4 V, after the 31 mV CM error) the MNC Vds 0.37 V at Vdsat 0.29 V; at 0.97 V
it is in triode (0.27 V at 0.29 V). At tt the MNU had 0.41 V of margin and the MNC 0.03 V at 0.99 V,
which is why lowering VBNC is right at tt and ss_cold. At ff_hot the stack MNU + MNC needs
0.50 + 0.29 V of Vdsat under a 1.1 V output: with 15.8 uA units there is no VBNC that gives both
the centre and the edge 70 dB. Lowering VBNC traded 3 dB at the centre for 3 dB at +/- 0.5 V.

Design failure (tuning): ff_hot gain below the 70 dB budget. Cause: the bias unit current is
1.56 times tt at ff_hot (constant-gm core), so the NMOS sink and cascode Vdsat (0.50 and 0.29 V)
leave no margin at the low output edge, and the replica's V(ND) falls with temperature where the
Vdsat rises. Not fixed in this round: needs a flatter I_U, a VBNC stack whose drop tracks Vdsat,
or wider (lower current density) sinks and loads at the cost of the convention's unit.
