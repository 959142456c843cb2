# kaus2d — review table

Each finding of the design review of the plan, and each case of the second review, with the test or run
that shows it and its result now. "Now" is the run named in the last column; figures are from the
schematic (no block is drawn yet). Benches are named as in signoff/kaus2d.toml.

## First review (R1-R9)

| id | finding | test or run | result now |
|---|---|---|---|
| R1 | Offset budget covered only the input pair | `offset` bench (30 fixed-seed mismatch samples, tt) and the hand sum per device group in docs/blocks.md (OTA) | RESULT_R1 |
| R2 | Settle bench cancelled its own error | `settle` bench: one stretched hold of each sign, both reads in it; known-answer tests `test_settle_error_*` in tests/test_measure.py | RESULT_R2 |
| R3 | Loop bench had no DC operating point in hold | `loop` bench: bench-only 1 Gohm DC paths; own row `loop_op_cm` (output and summing-node CM within 50 mV of VCM) | RESULT_R3 |
| R4 | CMFB preset left C_S floating | `kaus2d_cmfb`: PRE also charges C_S; `wake` bench prints `vcm_wake_mv`, the output CM at the first settled read | RESULT_R4 |
| R5 | Start-up bench: ramp start undefined, dead bias passed | `startup` bench: t0 at AVDD final, run length printed for a dead bias (benches/post.py startup); planted no-start-up fault | RESULT_R5 |
| R6 | Level shifter with hv gates at 1.08 V drive | `clk` bench (shifter + clock generator) at ss, -40 C, AVDD 3.6 V, DVDD 1.08 V: hold width | RESULT_R6 |
| R7 | Release could precede bias settling; dummy first hold | RTL: third flop on CLK rise (rtl/kaus2d_seq.sv); transistor run of the mapped sequencer; logic bench (stage 3) | RESULT_R7 |
| R8 | Analog clock toggled in power-down | clka = clk & sen in rtl/kaus2d_seq.sv; `power` bench ipd at 125 C | RESULT_R8 |
| R9 | CI time at risk | offset and thd on kaus2d_core with bench controls; bench run times in docs/datasheet.md | RESULT_R9 |

## Second review (cases read from the plan, not simulated by the reviewer)

| case | finding | test or run | result now |
|---|---|---|---|
| 2R1 | READY could rise before the bias settled when AVDD ramps with EN already high: the sequencer counts CLK edges, not the bias | RESULT_2R1_TEST | RESULT_2R1 |
