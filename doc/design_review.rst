.. ------------------------------------------------------------------------------------------------
.. design_review.rst  Review findings of kaus2d, with their tests
.. ------------------------------------------------------------------------------------------------

=====================
kaus2d design review
=====================

1. Scope
========

The plan and each circuit that changed it were reviewed before design work went on. Reviewers
worked concrete cases through the plan (headroom, range, stability and start-up at the worst
corner, the sequencer's orderings, CPU time) and reported only faults that they could show. Every
finding below holds its failing case, its severity, the fix or the reason for none, and the test or
run that covers it with its result now.

The runs named in the tables are the following.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - run
     - what was run
   * - CI
     - The clean-clone CI run (``bash .ci/run``: build, pytest, ``signoff run`` on
       signoff/kaus2d.toml and signoff/kaus2d_amp.toml) on commit c4db777. The OTA and CMFB are
       extracted from their layouts in every bench, the other blocks are schematics, and the
       sequencer is its routed gate netlist.
   * - CI 4
     - The clean-clone CI run of stage 4 on commit d6e83f0, named in section 4 of
       doc/datasheet.md, with signoff/kaus2d_bias.toml as well. The OTA, CMFB and bias are extracted
       in every bench, and VINN is tied to the VCM pin net in the single-ended benches.
   * - CI 5
     - The clean-clone CI run of stage 5 on commit b01bda1, with signoff/kaus2d_swnet.toml and
       signoff/kaus2d_clk.toml as well. Every analog leaf is
       extracted from its layout in every bench, and the kit's standard cells from the kit's
       layouts.
   * - CI 6
     - The clean-clone CI run of stage 5 after the model took the switch network's error from the
       network with its clocks (benches/model_net.sp), named in section 4 of doc/datasheet.md; the
       same design and benches as CI 5 otherwise.
   * - CI 7
     - The clean-clone CI run of stage 6 on commit d08a4ea, named in section 4 of doc/datasheet.md:
       the 12-unit OTA, the 4-unit bias, the synchroniser on the CLK fall and rise, every analog
       leaf extracted, with signoff/kaus2d_amp.toml, kaus2d_bias.toml, kaus2d_swnet.toml and
       kaus2d_clk.toml as well.
   * - release 6
     - ``signoff run --release signoff/kaus2d.toml`` in the working tree of commit 193cd5d, the
       design of CI 7 with R1 0.6 % shorter and the model bench's decks at a 20 ns maximum step.
   * - crossings
     - ``make crossings``: each block's shortest bench and the wake bench at the crossings of the
       ranges (doc/crossings.md), every analog leaf extracted, on commit c386521.
   * - sweep
     - ``make sweep``: the func bench at tt over a 5 x 5 grid of AVDD and temperature, three CLK
       copies a point (doc/sweep.md).
   * - mismatch
     - ``make mismatch``: the offset bench at 200 samples, seed 20261, every analog leaf
       extracted, on commit c386521.
   * - split
     - ``make offset-split``: the offset bench with mismatch on one device group at a time,
       30 samples each, schematic.

Severity is high where a binding row or CI would fail or pass falsely, medium where a row's margin
or a mode change is at risk, and low for measurement names, CPU time and style.

2. Review of the plan (R1-R9)
=============================

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 20 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - R1
     - Offset budget held only the input pair. Sinks and loads added about 2.4 and 1.1 mV
       input-referred, so mean + 3 sigma reached about 24.7 mV against 20 mV.
     - high
     - Budget for each device group of the OTA (pair 1.3, sinks 1.3, loads 0.8 mV sigma). Sinks
       4u/4u after 3R1.
     - Row output_offset (30 samples, tt), split, mismatch.
     - Met. CI: 3 sigma about the mean -9.18/+9.92 mV. Mismatch: sigma 2.65 mV, -8.02/+7.85 mV.
   * - R2
     - Every hold starts from the S3 reset, so a later hold carries the same settling error and
       the settle figure read near 0 for a slow OTA.
     - high
     - One hold of each sign stretched to 5 us, both reads taken in that hold.
     - settle bench, row settling_error; tests ``test_settle_error_*`` in tests/test_measure.py.
     - Met. CI: worst 2.4e-4 % (ff_hot) against 0.05 %. Known-answer tests pass, worst sign
       picked in both orders.
   * - R3
     - In hold the loop bench had no DC path at g, CMC and the CMFB capacitors, so the OTA could
       saturate and Tian's margins read a false pass.
     - high
     - Bench-only 1 Gohm DC paths, corners near 160 Hz. The bench prints its operating point and
       zeroes its margins when it is off.
     - loop bench, project row loop_op_cm (at most 50 mV).
     - Met. CI: output and summing-node CM within 1.9-7.1 mV of VCM.
   * - R4
     - In power-down C_S floated near 1.5 V, so at release it stepped the output CM by up to
       0.45 V and the first valid hold sat outside the OTA's window.
     - medium
     - PRE also charges C_S to VCM - VCMREF.
     - wake bench prints vcm_wake_mv, the output CM at the first settled read.
     - Printed, no row. +3.7 (tt), -3.1 (ss_cold) and -10.8 mV (ff_hot) on the first circuit.
   * - R5
     - Timed from the start of a 10 us ramp a working bias read about 8 us, and a bias stuck at
       zero current read 0 us and passed.
     - high
     - Ramp case timed from AVDD final. A final current under a third of the typical value prints
       the run length.
     - startup bench, row bias_startup; planted fault bias_no_startup.
     - Met. CI: 0.39-0.64 us against 2 us. Fault caught (bias_startup fails).
   * - R6
     - At ss, -40 C, DVDD 1.08 V and AVDD 3.6 V the level shifter may not flip, or its skew eats
       the margin between a 480 ns hold and the 450 ns read.
     - medium
     - Each shifter takes IN and INB from a kit inverter on DVDD, NMOS 27 times the PMOS in W/L.
     - clk bench at the crossing x_r6 (crossings), rows clock_hold and clock_gap_*.
     - Met. Crossings with the shifter and generator drawn: hold 492.4 ns, ph1e lead 1.49 ns, gaps
       4.89 ns and more.
   * - R7
     - EN just before a CLK rise released the core 1.5 us after EN, against the 2.0 us bias row,
       and the first phase after release was a dummy hold.
     - medium
     - A third flop on CLK rise releases sen and pre, so the bias has at least 2 us and the first
       phase is a whole sample.
     - logic bench (release at least two periods after EN), reset test; planted fault
       seq_release_early; wake bench on the routed sequencer.
     - Met. CI: logic bench 0 failures, reset test 0 unknown outputs; fault caught. Wake 3.95 us.
   * - R8
     - The CLK shifter and clock generator toggled in power-down, 0.4-1.8 uA at 125 C against the
       1 uA stretch row.
     - low
     - The sequencer gates the analog clock, clka = clk and sen, ahead of the shifter.
     - power bench, stretch row powerdown_current.
     - Met. CI: 0.004-0.018 uA at 125 C.
   * - R9
     - About 800 us of transistor transient (30 full wakes, 64-sample THD at three corners) put CI
       past its 30-minute aim.
     - low
     - The offset bench runs kaus2d_core with bench controls released at 1.5 us. Bench run times
       are recorded.
     - Run times in section 9 of doc/datasheet.md.
     - Met. CI took 1027 s in all, the spec check 742 s. The longest bench is thd (420-464 s a
       corner).

3. Second review of the plan (2R1)
==================================

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 20 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - 2R1
     - With DVDD and CLK up and EN already high while AVDD ramps 0 to 3.0 V in 10 us, READY rose
       about 3.5 us after EN with AVDD near 1 V, and holds were marked valid while wrong.
     - high
     - An operating rule in section 2 of doc/datasheet.md: EN stays low until AVDD and DVDD are in
       range. A supply-good detector that enforces it is not built, because the rule sits with the
       supply sequencing of the chip.
     - powerup bench (10 us ramp with EN low, EN 5 ns after a CLK rise once AVDD is final), project
       row powerup_first_ready (first READY hold within 0.1 % of the last).
     - Met. CI: at most 1.0e-4 % (tt).

4. Review of the first circuit (3R1-3R4)
========================================

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 20 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - 3R1
     - 30-sample offset at -16.2/+14.9 mV (3 sigma about the mean), 1.5 times the hand sum, with
       the layout's gradients still to come.
     - medium
     - Offset split by device group, sinks 4u/4u with the bias replica changed with them, aim
       within +/-14 mV.
     - split, row output_offset, mismatch.
     - Fixed. Split sigma: pair 2.63, sinks 1.07, cascodes and loads 0.65 mV. CI -9.18/+9.92 mV,
       mismatch -8.02/+7.85 mV (both extracted).
   * - 3R2
     - The loop bench named the OTA's gain at 10 Hz (76 dB) the DM loop gain, where its DC paths
       set beta near 1.
     - low
     - The bench prints dm_beta and dm_loop_gain_db = A(10 Hz) x beta(10 kHz).
     - loop bench.
     - Fixed. dm_beta 0.471, loop gain 73.6 dB at tt, extracted (kaus2d_amp run).
   * - 3R3
     - The same sizing note stood on each of ten unit devices a group in the OTA schematic.
     - low
     - Vector instances with one note a group. The netlist keeps one instance a unit.
     - LVS of the drawn OTA (kaus2d_amp, 74 devices).
     - Fixed. LVS matches.
   * - 3R4
     - The func bench aborted with "Timestep too small" at a CLK edge at points inside the ranges
       that are neither corners nor crossings.
     - medium
     - 15 fF wire estimates on CLK and EN, as loads. The cause was found later (6R2): a Newton
       step across the sequencer's input threshold diverges in the kit's PSP models. Every bench
       gives its clock and enable edges a corner at every eighth.
     - sweep (5 x 5 grid, three copies a point).
     - Met. ``make sweep`` on commit 5b1fa95: 1125 CLK rises, no stop, function row met at
       0.0142-0.0350 %FS.

5. Review of the plan for the drawn core and the model (4R1-4R5)
================================================================

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 20 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - 4R1
     - The core is within 0.03-0.075 %FS of ideal, so Vout = Vin - VCM meets the 0.1 %FS agreement
       row with no model at all, and a sign error in the gain-error term fails only at ff_hot.
     - high
     - The model bench also fits the core's 16 levels and prints the model's gain error and offset
       against the core's, bounded by project rows, and a design bound on the gain error before
       trim. The model fault names a row of the model bench.
     - model bench, rows model_agreement, model_gain_match, model_offset_match, model_gain_error;
       tests in tests/test_model.py; the model fault.
     - Met. CI: agreement 0.0037-0.0054 %FS, gain error 0.0036-0.0053 pp and offset -0.032 to
       -0.023 mV from the core's, model gain error -0.020 to -0.073 %. The fault
       swnet_summing_node_pf is caught (model gain error -0.2745 % at ff_hot). The offset bound
       sits on an unexplained residual of 0.02-0.03 mV (doc/blocks/model.md).
   * - 4R2
     - kaus2d_amp's loop deck instantiates kaus2d_bias, which signoff does not supply unless it is
       listed, so every corner errors.
     - high
     - kaus2d_bias is listed in kaus2d_amp with its schematic and layout = "".
     - kaus2d_amp loop bench.
     - Runs at three corners. signoff then holds ota_phase_margin open because the bias has no
       layout. The row is met, worst 87.74 deg (ff_hot), and stands in signoff/pending as a tool
       item.
   * - 4R3
     - Sinks with more overdrive on the old replica carry half current, so CMC and the output CM
       rise 0.25-0.3 V and the sinks reach triode at ff_hot.
     - medium
     - Sinks 4u/4u at the bias unit's W/L, the replica changed with them.
     - ota_ac sink_margin_v and cmc_v (``make amp-schematic``), row loop_op_cm.
     - Met. Sink Vds - Vdsat at least 0.106 V (ff_hot), CMC 1.056-1.124 V, op CM within 7.1 mV.
   * - 4R4
     - A swapped gate or a cut via is caught by LVS whatever the project's scripts hold, so such a
       fault tests only signoff.
     - low
     - A slip in the OTA's own layout script: the sink tie row left out.
     - planted fault ota_no_sink_ties, caught by layout/rules.py (LU.b).
     - Caught. Far sinks 21.9-35.1 um from a tie, LVS still matches.
   * - 4R5
     - Once the estimates left the drawn cells' schematics, the crossings configuration ran loop
       and settle with neither estimates nor extraction.
     - low
     - The crossings and sweep configurations take the same layout keys.
     - crossings.
     - Met at all seven crossings (commit b01bda1). Worst OTA margin 87.74 deg, settling
       2.3e-4 % (ff_hot), bias start-up 0.64 us (ss_cold).

6. Review of the plan for stages 4 and 5 (5R1-5R5)
==================================================

Stage 4 (the bias drawn, the differential input, no aborts) and stage 5 (the switch network, clock
generator and shifters drawn, the real-number view) are built.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 20 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - 5R1
     - With the bias drawn, bias_no_startup patched only the schematic, while every configuration
       simulates the bias extracted from its GDS and kind models runs no LVS, so the fault could
       no longer be caught. The model fault sits in wire estimates that the drawn switch network
       will remove.
     - high
     - The bias fault patches layout/kaus2d_bias.py together with the schematic, and its build
       makes both (``make netlists layout``). The model fault is a slip in layout/kaus2d_swnet.py
       (the TopMetal1 strap of C_I and C_F drawn over the end dummies too, which joins them to the
       summing node), and s1n_units_on_vcm four S1n units tapped onto VCM in the same script, each
       with its schematic.
     - faults check of signoff/kaus2d.toml.
     - Caught. CI 4: bias_startup reads 12 us (the run length) at all three corners against 2 us.
       CI 5: all four faults caught, swnet_summing_node_pf by model_gain_error (-0.1409 % at
       ff_hot) and s1n_units_on_vcm by function_diff (36.4-37.6 %FS). CI 6: all four caught,
       swnet_summing_node_pf at -0.1302 % at ff_hot. Each faulty layout is DRC clean and
       matches its faulty schematic.
   * - 5R2
     - The clk bench loads the phases with loose kaus2d_tg units, so the clock generator's own
       analog row would stay on the schematic while kaus2d_tg is undrawn.
     - medium
     - The clk bench loads the phases with the drawn switch network and CMFB, with the core's wire
       estimates, and kaus2d_tg is gone.
     - signoff/kaus2d_clk.toml, its four clock rows.
     - Met. CI 5: SIGNOFF PASS, every listed cell drawn. Over the three corners and the two ends
       of ph1e's lead: hold 487.5 ns at worst, t_e 1.30-2.71 ns, both gaps 4.19 ns and more.
   * - 5R3
     - A real-number view with tt parameters cannot meet a row at every corner, and a committed
       parameter file would let both sides pass on stale numbers.
     - medium
     - The rnm bench runs the block benches at each corner itself and hands that corner's
       parameters to the view and to the Python model. Only rtl/kaus2d_rnm_tt.svh, for the
       converter, holds tt, with its generator named.
     - row rnm_agreement at three corners.
     - Met. CI 5: about 1e-14 %FS at every corner against 0.01 %FS. The tt parameters given to the
       view at ff_hot differ from the model there by 0.028 %FS (scratch run on that run's
       parameters), so the row tells a stale file.
   * - 5R4
     - A symmetric +/-0.05 mV band on the model's offset passes the halved model term.
     - medium
     - Keep the band that excluded zero until the residual is explained, then derive a band that
       contains zero and fails half, double and a sign error of the term at every corner.
     - model bench at three corners, with the three cases computed by the model on each corner's
       parameters.
     - Met in CI 4, missed in CI 5, met in CI 6; one case not caught. Band -0.020 to +0.002 mV.
       CI 4: -0.0029 to -0.0080 mV as built, and half, twice and the sign of the S2 charge term
       all outside the band. CI 5, every leaf drawn: +0.0113 to +0.0260 mV, missed, with
       model_gain_err_diff; the S2 charge taken at VIN = VCM did not hold the network's
       level-dependent error (doc/design-notes.md, section 5, item 5). CI 6, with the network's
       error measured by model_net.sp: -0.0115 to -0.0149 mV as built. Twice the network term
       gives -0.0363, -0.0533 and +0.0126 mV and its sign reversed +0.0316, +0.0722 and
       -0.0697 mV (tt, ss_cold, ff_hot), all outside; half of it +0.0094 and -0.0286 mV at
       ss_cold and ff_hot, outside, and -0.0023 mV at tt, inside, where it lies between the
       figure as built and zero, so no band that holds both fails it; the gain row does not
       either (-0.0038 pp). Recorded in doc/blocks/model.md, section 4.
   * - 5R5
     - Printed figures (6-16 digits) move with any change, so "moves less than its printed
       precision" refuses every real remedy, and a point that happens to pass proves nothing.
     - medium
     - A remedy is kept when every row stays met and each figure moves by less than 5 % of its
       margin. The cause is taken from a failing run's Newton iterations, and a remedy is shown over
       a 5 x 5 grid with perturbed copies, at least 1000 CLK rises.
     - ``make sweep`` (doc/sweep.md), CI.
     - Met. The cause was found in the Newton iterations of three stops. The edge corners moved
       func by at most 1e-5 %FS, and at tt settle by 9e-9 %, clk by 0.0013 ns and func_diff by
       1e-6 %FS, far under 5 % of each margin. The whole sweep ran 1125 CLK rises without a stop.

7. Review of the drawn core, the model and the flow as built (6R1-6R4)
======================================================================

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 20 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - 6R1
     - signoff/kaus2d_amp.toml stays open and its release run fails, because the bias in the
       loop deck is not drawn.
     - high
     - The bias is drawn (layout/kaus2d_bias.py), and kaus2d_amp gives it its layout.
     - ``signoff run --release signoff/kaus2d_amp.toml``.
     - Met. ``signoff run --release signoff/kaus2d_amp.toml`` ended in SIGNOFF PASS on commit
       9d134e0. CI 4: OTA phase margin 87.74 deg worst (ff_hot), status met.
   * - 6R2
     - About one whole-circuit run in 15 stops with "Timestep too small" at a CLK rise inside the
       ranges, so a user's own run of the IP can fail at a nominal corner.
     - high
     - Cause found in the failing runs' Newton iterations (doc/sweep.md, section 3). Every bench
       takes its CLK, CLKA, EN and SEN sources from benches/edges.spice, with a corner at every
       eighth of each edge, and the datasheet names the setting for users.
     - ``make sweep`` (doc/sweep.md).
     - Met. ``make sweep`` on commit 5b1fa95: 75 runs, 1125 CLK rises, no stop, function row
       met at 0.0142-0.0350 %FS. Without the corners (commit 186b29a) one run in 25 stopped, one
       stop in 362 CLK rises.
   * - 6R3
     - benches/bias_op.sp loaded the bias with 2u/2u NMOS units, the OTA's sinks before they
       became 4u/4u.
     - low
     - The bench load follows today's OTA units before it carries the bias's own row.
     - signoff/kaus2d_bias.toml, row bias_unit_current.
     - Met. bias_op loads the bias with today's OTA and CMFB units. CI 4: bias_unit_current
       7.36-15.78 uA against 4-20 uA.
   * - 6R4
     - The results tables print "met on the schematic" beside a source column that says the OTA
       and CMFB are extracted.
     - low
     - One sentence under the README's results table says what the status means while a listed
       cell is undrawn.
     - README, section 2.
     - Done. The sentence names the undrawn cells (switch network, level shifter, clock
       generator).

8. Review of the plan for stage 6 and of stage 5 as built (7R1-7R5, 8R1-8R4)
============================================================================

Stage 6 cut the current to about a third, shortened the wake-up and lowered the noise (the
project's rows wake_fast, ready_first_hold, active_current_goal and noise_goal). 7R3 belongs to
the stage that draws the core as one macro and is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 20 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - 7R1
     - A 170 uVrms noise goal at ff_hot is out of reach: the sampled kT/C alone is 161.5 uVrms
       there.
     - high
     - noise_goal at 190 uVrms at ff_hot. The OTA's share falls by a smaller noise factor (tail
       8 units and loads 2 + 2, so the pair carries two thirds of the current; 2u/7u sinks) and by
       1 pF on each output inside the OTA, which narrows the hold bandwidth. The model prints the
       noise by source, the OTA's share by device group.
     - model bench, noise_goal (ff_hot) and the split at every corner.
     - Met. CI 7: 187.4 uVrms at ff_hot (S2 kT/C 161.7, OTA 94.6). Three attempts are recorded in
       doc/design-notes.md, section 2 (119.6, 111.5, 99.1 and 94.6 uVrms of OTA noise).
   * - 7R2
     - The 150 uA budget closed only on the OTA's share, and a longer R1 alone takes I_U under the
       bias row's floor.
     - high
     - A share for every block: OTA 12 units at I_U 5.44 uA, bias about 3.9 units with its VBNC
       and VBPC branches at a half and a third of a unit, R1 8 stripes of 11.87 um. The power
       bench gives the current by block, each block's supply through its own source.
     - power bench at tt, active_current_goal; bias_unit_current at every corner.
     - Met. CI 7: 92.0 uA at tt (OTA 65.9, bias 21.0, clocks and shifters 5.1 uA), I_U 4.03 uA at
       ss_cold against the 4 uA floor. The OTA's share read 66.5 uA with R1 at 11.8 um (release 6).
   * - 7R3
     - Wiring inside the macro moves gain and offset where the model cannot see it.
     - high
     - The core drawn as one macro, the model's capacitances from the extracted core.
     - Stage 7.
     - Open. The wires between the leaves are still the estimates of spice/kaus2d_core.spice.
   * - 7R4
     - A higher OTA gain blunts the model's bands and its planted fault; seq_release_early patches
       a line that the new synchroniser removes.
     - medium
     - The bands derived again from the halved, doubled and reversed terms at every corner
       (doc/blocks/model.md, section 4). The model fault planted again as C_F drawn 25.6 um wide
       (swnet_feedback_cap_narrow), the summing-node slip kept under noise_goal, and
       seq_release_early planted again (release taken from the first synchroniser flop).
     - faults check of signoff/kaus2d.toml; the cases in doc/blocks/model.md.
     - Met. Bands -0.003 to +0.01 pp and +/-0.008 mV fail every case but the halved finite-gain
       term at ss_cold. CI 7: every fault caught, the model fault by model_gain_error at every
       corner (+0.768 to +0.776 %), the summing-node slip by noise_goal (244.1 uVrms at ff_hot), and
       seq_release_early by the logic bench (5020 failed checks).
   * - 7R5
     - With half a period of bias time, READY can stand over a bad hold unseen.
     - medium
     - ready_first_hold on both EN phases; a start-up that charges VCMREF and VBNC from AVDD
       (MS4, MS5) besides the injector, to a budget of 0.45 us.
     - wake bench (two EN phases), startup bench.
     - Met for the row. CI 7: first READY hold within 6.8e-4 % of the last at worst (ff_hot),
       bias start-up 0.36-0.44 us to 1 %, wake time 2.456-2.457 us against 2.5 us. At the four
       crossings the start-up reads 0.65-0.74 us, over the 0.45 us budget, which stands open in
       signoff/pending; the first READY hold is met there (at most 0.0040 %, crossings).
   * - 8R1
     - The datasheet said the pending list was empty while it held an item.
     - medium
     - doc/results.py writes the datasheet's open items from signoff/pending, each item with its
       reason, and fails on a row without one.
     - ``make docs``; tests/test_plots.py.
     - Done. On the final commit signoff/pending holds one item (the bias start-up budget at the
       crossings), and section 11 of the datasheet lists it from the file with its reason.
   * - 8R2
     - Crossings figures named for seven corners came from four.
     - low
     - ``make crossings`` run again on this stage's design, all seven corners.
     - crossings.
     - Done on commit c386521, the design of CI 7, all seven corners with the wake bench
       (doc/crossings.md, datasheet section 8). Every row met; the bias start-up budget missed at
       the four crossings (above).
   * - 8R3
     - ``make crossings``, ``make mismatch`` and ``make offset-split`` older than the drawn bias.
     - medium
     - The first two run again on this stage's design; the offset split marked with its commit.
     - mismatch, crossings, release 6.
     - Done for mismatch and crossings (datasheet section 8): 200 samples, mean +0.18 mV, sigma
       2.53 mV, -7.41/+7.77 mV. The offset split was not run again and names the design it
       describes (commit ac5aa13). release 6: SIGNOFF PASS, 35 of 35 items, faults 5 of 5. On
       commit 77a46b5, the design of CI 7 and of the final commit, the release run of
       signoff/kaus2d.toml ended in SIGNOFF PASS as well (doc/datasheet.md, section 11).
   * - 8R4
     - CI over the stage's aim: every transient stepped at most 2 ns.
     - low
     - A maximum step of 20 ns in thd, thd_diff, func, func_diff, settle and offset, and 10 ns in
       wake, each shown to move no figure by 5 % of its margin. The model bench's decks went back to
       2 ns, because on the 12-unit OTA the 20 ns step moved model_offset_diff at ss_cold by 7.8 %
       of its margin.
     - CI 7 time; doc/design-notes.md, section 1.
     - Met. CI 7 took 1381 s on 8 cores (spec check 806 s, faults 471 s), against 1484 s before
       this stage with four faults.

