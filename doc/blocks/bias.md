# kaus2d_bias: design notes

Cell: `xschem/kaus2d_bias.sch`, ports `PD PDB VBP VBPC VBNC VCMREF AVDD VSS`. Benches:
`benches/bias_op.sp` (operating point, unit currents, power-down current) and `benches/startup.sp`
(PD release and 10 us supply ramp). Every figure below is from the schematic netlist
(`make build/xschem/kaus2d_bias.spice`, with its wire-load estimates), run with `signoff sim` on a
scratch configuration listing `kaus2d_bias` alone; the load is the bench's gate load (40 MPU, 10 MPC,
20 MNU, 10 MNC units and a CMFB reference switch with 54 fF), not yet the real OTA and CMFB.
Run times: bias_op about 5 s, startup about 6 s a corner.

## Circuit and sizes
- Core: a beta multiplier, K = 4. MN1 is one MNU unit (w=2u l=2u) as a diode; MN2A-D are four
  separate units (their own mismatch draws) over R1; MP1/MP2 are MPU units (w=4u l=2u) 1:1.
  R1 = rppd w=1u l=72u (18.7 kohm, body to VSS) gives 10 uA a unit at tt. The core draws 2 I_U.
- Outputs come from replica stacks of the convention's unit devices, each fed I_U by a unit mirror:
  - VCMREF: MPA sources I_U into MNCA (MNC replica, gate VBNC) over MNUA (MNU replica) with its gate
    at the MNCA drain, so VCMREF is the gate of a cascoded unit sink at I_U, as in the OTA.
  - VBNC: MPV sources I_U into MNCV (MNC replica diode) over MNX (w=20u l=1u ng=2, a wide diode near
    threshold). The OTA's MNU drains sit at V(ND) = Vgs(MNX).
  - VBP: MNUB with cascode MNCB sinks I_U from MPUB (MPU replica) under MPCB (MPC replica, gate
    VBPC), with VBP taken at the MPCB drain (low-voltage cascode diode).
  - VBPC: MNUE sinks I_U from MPY (w=24u l=1u ng=2, wide PMOS diode) and MPCE (MPC replica diode,
    bulk at AVDD). The OTA's MPU drains sit at AVDD - Vsg(MPY). MNUE has no cascode: VBPC is only
    0.69 V at ss_cold.
  Total: 6 I_U, 60 uA at tt.
- Start-up: SU is charged to AVDD in power-down (MS2, gate PDB) and follows an AVDD ramp through
  CSU (200 fF MIM, top plate on SU). While SU is high MS1 injects from NP into NA (through MSW, which
  is open in power-down). Once NA rises, MS3 discharges SU and holds it at VSS: nothing then pulls
  SU up, so the start-up draws no static current (SU sits at 2 nV at tt, 1 uV at ff_hot).
- Power-down: MPD1 (NP), MPD2 (VBP), MPD3 (VBPC) to AVDD; MND1 (NA), MND2 (VCMREF), MND3
  (VBNC) to VSS. No path from AVDD is left on: the only leak is through MS1 and the open MSW.
- CVCM: 1 pF MIM on VCMREF against the CMFB reference switch's charge kicks. It adds about 10 ns to
  start-up (0.164 us without it, 0.175 us with it, tt).
- Wire loads: 20 fF cparasitic on each output line.

## Figures (schematic, bench load)
bias_op.sp:

| figure | tt (3.3 V, 27 C) | ss_cold (3.0 V, -40 C, wcs) | ff_hot (3.6 V, 125 C, bcs) |
|---|---|---|---|
| VBP (V) | 2.058 | 1.777 | 2.257 |
| VBPC (V) | 1.133 | 0.695 | 1.546 |
| VBNC (V) | 1.770 | 1.873 | 1.689 |
| VCMREF (V) | 1.058 | 1.054 | 1.140 |
| bias supply current idd_ua | 60.4 | 43.9 | 94.0 |
| load PMOS unit current iunit_p_ua | 9.95 | 7.27 | 15.3 |
| load NMOS unit current iunit_n_ua | 10.10 | 7.36 | 15.7 |
| MPU drain below AVDD, mpu_drop_v (0.65-0.9) | 0.789 | 0.869 | 0.699 |
| MNU drain above VSS, mnu_drain_v (0.55-0.8) | 0.687 | 0.758 | 0.599 |
| power-down current ipd_ua (transient) | 0.00023 | 0.00000004 | 0.00068 |

In power-down, every output is within 0.3 uV of its rail (ff_hot).

startup.sp (deck's own estimate, not the locked figure):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| est_settle_pd_us (after PD release) | 0.175 | 0.206 | 0.155 |
| est_settle_ramp_us (after AVDD reaches vdd) | 0 | 0 | 0 |
| final current, both cases (uA) | 60.4 | 43.9 | 94.0 |

The project's post script, run by hand on those run folders with
`--t0-pd 2e-6 --t0-ramp 10e-6 --i-typ 60e-6`, gives t_settle_us = 0.177 (tt), 0.209 (ss_cold) and
0.157 (ff_hot). With MS1 and MSW removed it prints 12 (the run length after t0 = 2 us) at tt.
Each record runs 0 to 14 us. Each file holds the current both as i(vipd) / i(viramp) and as ibias,
the post script's default vector.

In the ramp case the current is already within 1% of its final value before AVDD stops rising
(from 9.05 to 9.27 us of the 10 us ramp), so the figure is 0 (never negative).

## Start-up removed (scratch copies under /tmp, not in the project)
Run at tt (and one variant at ff_hot) with the startup bench:
- MS1 and MSW removed: the PD-release case stays dead (0.2 nA); the ramp case stays dead at tt
  (7.6 nA at 14 us, falling), but at ff_hot the core starts by itself during the ramp (94 uA,
  settled at t0).
- MS1 removed, MSW kept: PD release dead (2.4 pA); ramp case starts by itself about 1.8 us after t0.
- MS1 gate tied to VSS: PD release dead; ramp case starts by itself about 1.7 us after t0.
So the ramp case does NOT reliably stay at zero without the start-up. A beta multiplier with K > 1
has a loop gain near K at very low current, so its zero state holds only while leakage outweighs
the growth. The ramp's displacement currents can seed that growth; the forced rails at PD release
cannot. A start-up fault is caught by the PD-release case, whose dead bias makes the post script
print the run length (14 us).

## Design failures

Moved to doc/design-notes.md, section "Bias (kaus2d_bias)".

## Open problems
- I_U is not 10 uA at every corner. A constant-gm core sets gm, not current: a unit carries 7.3 uA
  at ss_cold and 15.5 uA at ff_hot (10.0 at tt). The bias cell draws 94 uA at ff_hot (row <= 120,
  aim <= 80 uA at tt: met). The OTA's slew at ss_cold and its current at ff_hot follow the same
  spread. A flatter current needs a CTAT term (for example a resistor across MN1); that was not tried.
- The figures above were taken with a bench stand-in load. The `startup` bench now loads the bias with
  the OTA and the CMFB themselves, in their state during start-up (phases low, PRE high): t_settle
  0.35 us (tt), 0.47 us (ss_cold), 0.28 us (ff_hot), from `signoff sim signoff/kaus2d.toml startup`;
  the planted fault bias_no_startup still reads 12 us (the run length) at every corner. The CMFB's
  switch kicks on VCMREF in operation are seen only in the whole-circuit benches. No mismatch or PSRR
  run yet; the supply crossings are in doc/crossings.md.
- The NMOS and PMOS unit currents differ by 1.5% (tt) to 3% (ff_hot), from the unequal Vds of the
  uncascoded core mirrors.

## Tuning (2026-12-24)
All figures from the schematic netlists (`make build/xschem/kaus2d_bias.spice`), `signoff sim` on a
scratch configuration listing `kaus2d_ota`, `kaus2d_cmfb`, `kaus2d_bias`, options
`reltol=1e-4 method=gear`; bias_op with its bench load, startup with its post script
(`--t0-pd 2e-6 --t0-ramp 10e-6 --i-typ 60e-6`; the typical current is still 60.7 uA).

What changed, and why:
- MNX: w=20u l=1u ng=2 to w=40u l=0.5u ng=4 (W/L 20 to 80). V(ND), the MNU drain the VBNC stack
  sets, falls about 60-90 mV, VBNC 77-117 mV: room for the OTA's NMOS cascode at its low output edge.
- MNUB and MNUE: gates from NA to VCMREF. MNUB is now cascoded exactly as MNUA, so the VBP stack
  copies the PMOS-mirrored I_U and not the core diode's current (which saw the uncascoded core
  mirror's Vds error). P and N unit currents now agree within 0.3% at every corner (1.5-3% before),
  and the OTA's output CM in the loop bench moved to 1.8 mV (tt) and 14 mV (ff_hot) from VCM.
- NMOS drain window of the shared convention: 0.55-0.8 V becomes 0.50-0.75 V (bias_op.sp and the
  MNX comment say so; the OTA's MNU drains sit 60-110 mV above the replica, as before).

| figure (bench) | tt before / after | ss_cold before / after | ff_hot before / after |
|---|---|---|---|
| VBNC (bias_op, V) | 1.770 / 1.693 | 1.873 / 1.824 | 1.689 / 1.572 |
| mnu_drain_v (bias_op, V) | 0.687 / 0.625 | 0.758 / 0.718 | 0.599 / 0.506 |
| mpu_drop_v (bias_op, V) | 0.789 / 0.792 | 0.869 / 0.870 | 0.699 / 0.712 |
| VCMREF (bias_op, V) | 1.058 / 1.059 | 1.054 / 1.054 | 1.140 / 1.147 |
| iunit_p_ua / iunit_n_ua (bias_op) | 9.95, 10.10 / 10.10, 10.10 | 7.27, 7.36 / 7.36, 7.36 | 15.3, 15.7 / 15.79, 15.75 |
| idd_ua (bias_op) | 60.4 / 60.7 | 43.9 / 44.1 | 94.0 / 95.4 |
| ipd_ua (bias_op) | 0.00023 / 0.00023 | 4e-8 / 4e-8 | 0.00068 / 0.00068 |
| t_settle_us (startup, post script) | 0.177 / 0.314 | 0.209 / 0.406 | 0.157 / 0.252 |
| est_settle_ramp_us (startup) | 0 / 0 | 0 / 0 | 0 / 0 |

Start-up is slower because VBP now follows VCMREF, whose 1 pF CVCM charges from one unit source:
still well under 2 us. The ramp case is still settled before AVDD stops rising.

Tried and not kept (scratch netlists under /tmp, bias_op at all three corners):
- A CTAT part from an rppd across MN1 (NA to VSS, 1000 um and 600 um at w=1u, R1 unchanged): the
  .op of bias_op landed in the dead state (0.0-1.2 uA a unit, all corners). The resistor holds NA
  low at small current, so the zero state is stable and only the transient start-up leaves it;
  every bench that starts from an .op (ota_ac, loop and the whole-circuit benches) would see a dead
  bias. Not pursued further in this round.
- K = 8 (four more MN2 units, R1 = 93 um): units 7.67 / 10.47 / 16.27 uA, the same 0.73 / 1 / 1.55
  spread as K = 4. The spread is set by the resistor corner and mobility over temperature, not K.
- MNX w=40u l=1u ng=4: mnu_drain_v 0.646 (tt), 0.725 (ss_cold), 0.542 (ff_hot); a half step.

Still open: I_U spreads 7.4 / 10.1 / 15.8 uA (ss_cold / tt / ff_hot). V(ND) falls with temperature
while the MNU Vdsat it must clear rises (0.36 V tt, 0.50 V ff_hot in the OTA), so ff_hot has the
least margin: a VBNC stack whose drop tracks Vdsat (or a flatter I_U) is the next step.
