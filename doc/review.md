# kaus2d — review table

Each finding of the design reviews, with the test or run that shows it and its result. Run A is the
clean-clone CI run on commit dda453f (2026-12-24, SIGNOFF OPEN), with every block a schematic. Run C
is the clean-clone CI run on commit e7c3b5f (2026-12-25, SIGNOFF OPEN on signoff/kaus2d.toml and
signoff/kaus2d_amp.toml), with the OTA and CMFB extracted from their layouts; it is the run of the
datasheet's table. Where a result names run A only, run C meets the same row. Benches are named as in
signoff/kaus2d.toml.

## First review (R1-R9)

| id | finding | test or run | result now |
|---|---|---|---|
| R1 | Offset budget covered only the input pair | `offset` bench (30 fixed-seed mismatch samples, tt) and the hand sum per device group in doc/blocks.md (OTA) | Met: offset 3 sigma about the mean -16.17 .. +14.92 mV against +/-20 mV (run A), -9.18 .. +9.92 mV with 4u/4u sinks, extracted (run C; finding 3R1). Hand sum of the OTA's input-referred sigma 1.70 mV at tt (pair 1.13, sinks 1.24, loads 0.31; doc/blocks/ota_cmfb.md) against the 2.0 mV budget |
| R2 | Settle bench cancelled its own error | `settle` bench: one stretched hold of each sign, both reads in it; known-answer tests `test_settle_error_*` in tests/test_measure.py | Met: worst settling error 4.0e-6 % (ff_hot) against 0.05 % (run A), 2.4e-4 % extracted (run C); the OTA settles fully within the 450 ns read (loop UGF 12-18 MHz). Known-answer tests pass, including a worst-sign pick in both orders |
| R3 | Loop bench had no DC operating point in hold | `loop` bench: bench-only 1 Gohm DC paths; own row `loop_op_cm` (output and summing-node CM within 50 mV of VCM) | Met: op CM 1.8 (tt) to 14.2 mV (ff_hot) from VCM, limit 50 mV (run A), 1.9 to 7.1 mV extracted (run C); the bench also zeroes both margins when the op is off or the OTA gain is under 60 dB |
| R4 | CMFB preset left C_S floating | `kaus2d_cmfb`: PRE also charges C_S; `wake` bench prints `vcm_wake_mv`, the output CM at the first settled read | Printed: vcm_wake_mv, the output CM against VCM at the first settled read, +3.7 (tt), -3.1 (ss_cold), -10.8 mV (ff_hot) (run A), far inside the OTA's +/- 0.5 V window; no row holds it |
| R5 | Start-up bench: ramp start undefined, dead bias passed | `startup` bench: t0 at AVDD final, run length printed for a dead bias (benches/post.py startup); planted no-start-up fault | Met: 0.28-0.47 us against 2 us, the bias loaded by the OTA and CMFB themselves (run A), 0.39-0.64 us with them extracted (run C). Planted fault `bias_no_startup` (MS1 gate on VSS) is caught: bias_startup fails (run A, faults check, 2 of 2) |
| R6 | Level shifter with hv gates at 1.08 V drive | `clk` bench (shifter + clock generator) at ss, -40 C, AVDD 3.6 V, DVDD 1.08 V: hold width | Met at the crossing x_r6 (ss, -40 C, AVDD 3.6 V, DVDD 1.08 V): hold 494.1 ns, ph1e lead 1.56 ns, gaps 3.47 ns (doc/crossings.md, `make crossings`); the shifter's NMOS is 27x its PMOS in W/L |
| R7 | Release could precede bias settling; dummy first hold | RTL: third flop on CLK rise (rtl/kaus2d_seq.sv); transistor run of the mapped sequencer; logic bench (stage 3) | Met: logic bench 0 failures (its R7 check: release >= 2 CLK periods after EN), reset test 0 unknown outputs (run A). Planted fault `seq_release_early` is caught (run A). In the transistor wake bench, release comes 3.0 us after EN |
| R8 | Analog clock toggled in power-down | clka = clk & sen in rtl/kaus2d_seq.sv; `power` bench ipd at 125 C | Met: clka = clk & sen in the RTL; power-down current at 125 C 0.0036-0.018 uA (stretch row, run A); clock blocks with SEN low 0.02 nA at tt (clk bench) |
| R9 | CI time at risk | offset and thd on kaus2d_core with bench controls; bench run times in doc/datasheet.md | Spec check 551 s, faults 11 s (run A); per-bench run times in doc/datasheet.md; the longest run is thd (430-500 s) |

## Second review (cases read from the plan, not simulated by the reviewer)

The cases that held for the plan are described in doc/design_review.rst.

| case | finding | test or run | result now |
|---|---|---|---|
| 2R1 | READY could rise before the bias settled when AVDD ramps with EN already high: the sequencer counts CLK edges, not the bias | Operating rule in doc/datasheet.md (EN low until AVDD and DVDD are in range); `powerup` bench (10 us AVDD ramp with EN low, EN rising 5 ns after a CLK rise once AVDD is final) and the project's row `powerup_first_ready` (first READY hold within 0.1 % of the last) | Held for the plan; fixed by the rule. Met: 0.00004-0.0012 % (run A). A design change (a supply-good detector holding the sequencer in reset) is not built |

## Review of the first circuit (3R1-3R4)

Runs named here: run B is `signoff run signoff/kaus2d_amp.toml` on commit ac5aa13 (DRC, LVS, the
loop bench at three corners with the OTA and CMFB extracted, the layout fault); run C is the
clean-clone CI run on commit e7c3b5f that the datasheet's table comes from (608 s, SIGNOFF OPEN on both configurations).

| id | finding | test or run | result now |
|---|---|---|---|
| 3R1 | Offset margin too thin for a layout: 3 sigma -16.2/+14.9 mV, 1.5 times the hand sum | `make offset-split` (mismatch on one device group at a time, 30 samples each, schematic); 4u/4u sinks and bias replica; the offset row in CI (30 samples, extracted OTA and CMFB); `make mismatch` (200 samples, seed 20261, extracted) | Fixed. 30-sample 3 sigma about the mean -12.73/+12.44 mV on the schematic and -9.18/+9.92 mV extracted (run C), against the +/-14 mV aim; 200 samples (`make mismatch`, extracted): -8.02/+7.85 mV, sigma 2.65 mV. Split in doc/blocks/ota_cmfb.md, section 5 |
| 3R2 | Loop bench printed the OTA's gain as the DM loop gain at 10 Hz | benches/loop.sp prints dm_loop_gain_db = A(10 Hz) x beta(10 kHz) and dm_beta, and names the 10 Hz figure a return ratio with the bench's DC paths | Fixed. dm_beta 0.471, dm_loop_gain_db 73.6 dB against ota_gain_db 80.1 dB at tt (run B, extracted) |
| 3R3 | The same sizing note on each unit device of the OTA schematic | xschem/kaus2d_ota.sch: vector instances (XMT[9:0] and the like), one note a group; the netlist keeps one instance a unit (renamed XMT_0 .. XMT_9 by the Makefile) | Fixed. 74 separate instances in build/xschem/kaus2d_ota.spice, matched by LVS (run B) |
| 3R4 | func could abort with "Timestep too small" at a CLK edge inside the ranges | `make sweep`: func at tt over AVDD 3.0-3.6 V and -40 to 125 C, DVDD scaled, 16 points (doc/sweep.md) | Open. The first sweep (schematics) aborted at 3.6 V, -40 C at node clk; 15 fF wire estimates on CLK and EN let it finish. With the OTA and CMFB extracted, 14 of 16 points finish and meet the function row (0.015-0.035 %FS), and 2 abort at node clk (3.0 V at -40 C, 3.6 V at 0 C); the cause is not found, and the points stand in signoff/pending |

## Review of the plan for the drawn core (4R2-4R5)

| id | finding | test or run | result now |
|---|---|---|---|
| 4R2 | kaus2d_amp's loop deck needs kaus2d_bias, which signoff supplies only if listed | signoff/kaus2d_amp.toml lists kaus2d_bias with its schematic and layout = "" | Fixed: the loop runs with the real bias at three corners (run B). signoff then holds ota_phase_margin open because the bias has no layout; the row itself is met, worst 87.74 deg at ff_hot, and stands in signoff/pending with a 'tool:' reason |
| 4R3 | Offset fixes that raise overdrive move CMC and the output CM, and put the sinks in triode at ff_hot | sinks 4u/4u at the bias unit's W/L, replica units changed with them; ota_ac sink_margin_v and cmc_v, loop op_cm_dev_mv, at three corners | Met: least sink Vds - Vdsat 0.106 V at ff_hot (at least 0.1 V), CMC 1.056-1.124 V (`make amp-schematic`); op CM within 7.1 mV of VCM extracted (run B, row at most 50 mV) |
| 4R4 | A general layout fault tests only signoff | planted fault ota_no_sink_ties: the OTA script without its sink tie row; signoff/kaus2d_amp.toml [[fault]] runs layout/rules.py on the GDS | Caught: rules.py reports LU.b for the far sinks (21.9-35.1 um from a tie) and LVS still matches (run B, faults 1 of 1) |
| 4R5 | Crossings and --schematic runs lose the wire loads | crossings/kaus2d_crossings.toml has the same layout keys; docs that report a --schematic run say it has no wire loads in the drawn cells | Fixed. `make crossings` with the OTA and CMFB extracted: every row met at all seven corners (doc/crossings.md); worst OTA margin 87.74 deg, settling error 2.4e-4 % (ff_hot), bias start-up 0.64 us (ss_cold). doc/blocks/ota_cmfb.md says which of its runs are on the schematics, which have no wire loads in the drawn cells |
