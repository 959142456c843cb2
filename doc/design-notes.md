# kaus2d — design notes

Each design failure met while building kaus2d, with its cause and its fix. Figures name the run that
made them; all are from schematics unless a note says otherwise (the OTA, CMFB and bias are drawn,
and notes 10 to 18 of the OTA's section and 4 to 10 of the bias's name extracted figures or layout
where they give them). Run folders under build/ are not kept in the repository.

## 1. Integration and benches

### The kit's flip-flops mis-simulated under large time steps
- Seen: a transistor-level run of the mapped sequencer (`kaus2d_seq`, four sg13g2_dfrbpq_1) at tt with
  ngspice's default trapezoidal integration and `tran 1n`: READY, clocked on the CLK fall, rose on the
  CLK rise at 3.5 us, together with SEN, instead of at 4.0 us. The solver stepped over the flop's
  internal edges (1.4 ns steps across the clock edge), and the master passed data in the wrong phase.
- Cause: time-step control too loose for the kit's PSP models in a regenerative latch.
- Fix: `reltol=1e-4 method=gear` for every simulation ([spice] options in signoff/kaus2d.toml). The same
  run then gave SEN at 3.501 us and READY at 4.001 us, as the RTL says, in 11 s (a 0.1 ns maximum step
  also gave the right answer, in 94 s).

### Whole-circuit operating points failed at t = 0
- Seen: first `offset` run (30 mismatch samples, tt): 4 of 30 samples stopped with "Transient op failed,
  timestep too small" after gmin and source stepping had failed. The `thd` and `startup` benches'
  operating points converged only through ngspice's transient fallback (noted by signoff).
- Cause: the cold operating point of the latches (level shifters, clock generator, flip-flops) with
  every supply already up has no unique, easily found solution.
- Fix: every transistor bench starts from the trivial all-off point: AVDD, DVDD, VCM and the inputs'
  DC parts rise from 0 in the first 0.1 us (PD held high until 0.3 us in the core benches; in `thd`
  the sine starts from 0 on top of a ramped DC source). All 30 offset samples then converged.

### Power-up bench stalled at ss_cold
- Seen: `powerup` at ss_cold (first full sign-off run): "Timestep too small ... trouble with node clk"
  at 2.0 us, a CLK edge, while AVDD was at 0.45 V of a ramp that began at 0.5 us.
- Cause: with AVDD near zero and DVDD up, the level shifters' cross-coupled nodes are nearly floating
  and the solver could not place them at the clock edge.
- Fix: the AVDD ramp starts at t = 0 (0 to 10 us), so AVDD is never held at zero under a running DVDD
  clock. A scratch rerun of the same deck with either this ramp or a global rshunt of 1 Tohm
  completed, both giving first_ready_err_pct 0.0002 %; the ramp change was kept, so that no deck
  carries a shunt to ground on every node.

### Power-down current read negative
- Seen: `power` at tt, first run: ipd_ua = -0.011 uA, with a sine on VIN.
- Cause: the moving input's junction displacement current through AVDD, averaged over 2 us (not a
  whole number of input periods), is larger than the leakage being measured.
- Fix: VIN is a DC level in the power bench (VCM + 0.4 V); ipd then reads 0.0003 uA at tt and
  0.0068 uA at tt, 125 C.

### Whole-circuit run stopped at a CLK edge at 3.6 V, -40 C
- Seen: the first supply and temperature sweep (sweep/kaus2d_sweep.toml, func at tt on the
  schematics) stopped at AVDD 3.6 V, DVDD 1.32 V, -40 C with "Timestep too small; time =
  1.15006e-05, timestep = 2.5e-21: trouble with node "clk"". CLK was at 0.39 V, 0.6 ns into its
  rise, where the sequencer's clock inverters begin to switch. The other 15 points finished. The
  same deck with the drawn OTA and CMFB extracted stopped in the same way at the CLK rise at 14.5 us.
- Cause: the CLK net had no capacitance of its own. Fed through the bench's 100 ohm, it carried only
  the gates of the sequencer's clock inputs (an inverter, an AND gate and three flip-flops), and at
  the inverters' switching point the solver could not place it.
- Fix: the estimated wire load of the CLK line from the pin to the sequencer, 15 fF (cparasitic,
  about 150 um of Metal2, as on the phase lines), in spice/kaus2d.spice, so that a user's own deck
  gets it too. Scratch reruns of the failing deck finished with 5 fF or 20 fF on CLK, and with the
  100 ohm removed. With the fix every sweep point finishes and meets the function row
  (doc/sweep.md), and the extracted deck at the failing point reads err_pct 0.0175 %FS. At tt,
  err_pct went from 0.024268 to 0.024269 %FS and vcm_out_mv from 6.580 to 6.579 mV on the
  schematics, and from 0.016340 to 0.016331 %FS and 15.297 to 15.299 mV extracted. EN, wired the
  same way, got the same estimate, although it never stopped a run.
- Open: with the OTA and CMFB extracted (and the EN estimate), the sweep (`make sweep`) stops at two
  other points, 3.0 V at -40 C and 3.6 V at 0 C, again at node clk 0.6-0.7 ns into a CLK rise. The
  estimate fixed the first point but is not a fix of the cause, which is not found: scratch copies
  pass with almost any small change (other wire loads, edges, source resistance, rshunt), and
  rshunt=1e14 moved one abort to an earlier CLK edge. doc/sweep.md lists the checks; the points
  stand in signoff/pending.
- Since: with the sequencer as its routed netlist (two clock buffers on the CLK pin), those two
  points finish, and two others stop at a CLK rise, now at node vcm (3.2 V at 0 C, 3.4 V at -40 C,
  `make sweep` on the netlists of commit 2bf8116). Their cause is in the next note.

### Whole-circuit runs stopped at CLK rises: Newton divergence to NaN
- Seen: about one whole-circuit run in 15 stopped with "Timestep too small" at a CLK rise, naming
  node vcm or clk. Two points of the earlier 16-point sweep stop so (3.2 V at 0 C at 14.5008 us,
  3.4 V at -40 C at 13.5009 us, func at tt, routed sequencer, OTA and CMFB extracted).
- Evidence: scratch copies of both written decks, with `save all` from 10 ns before the stop and a
  probe on each of the 216 circuit nodes (a Verilog-A module compiled with OpenVAF that adds no
  matrix entry and prints its node voltage at every Newton iteration), stop at the same time and
  step as the originals. In both, the step grew from 15 ps to 322 ps (418 ps in the second) along
  the linear start of the CLK ramp. The next step (581 ps, 487 ps) spans the switching of the
  sequencer's clock path and of the core's level shifter and clock generator, and its Newton
  iteration diverges: DVDD-domain nodes reach -3.8 V and +14.6 V within nine iterations, the clock
  generator's nodes kilovolts after 20, and at iteration 73 (99 in the second) every node voltage
  is NaN. The retries, each cut by eight, start from that NaN iterate and all fail (101
  iterations each) until the step is 2.5e-21 s. A third stop, in the sweep run without the fix
  (3.0 V, 40 C, CLK edges of 1.8 ns, at 1.9607 us during a CLK fall, "node en"), shows the same
  sequence, with the divergence inside the sequencer's flip-flops.
- Cause: the kit's PSP and JUNCAP models are OSDI devices without voltage limiting, ngspice raises
  the iteration limit of a time point to at least 100 whatever itl4 says, and after a failed step
  it neither restores the last accepted solution nor lets OSDI devices predict their voltages as
  the built-in MOS models do. A Newton iteration that runs to overflow therefore ends the run.
  ngspice's convergence test fails a NaN node without naming it, so the message names the first
  node in its list that failed in the last finite iteration (vcm, then at -145 kV), which says
  nothing about where the divergence began. A stop needs a divergence all the way to overflow,
  which is why any small change of the deck moves it.
- Attempts on the 3.2 V, 0 C deck: a maximum step of 0.25 ns finishes at 2.5 times the CPU time,
  0.5 ns at 1.6 times; CLK as the same trapezoid written with a corner every 0.25 ns along each
  edge finishes in 2.9 CPU-minutes against 3.2, because ngspice ends a step at every source
  corner and starts the next at a tenth of the gap.
- Fix: benches/func.sp describes CLK and EN with a corner at every eighth of each edge, and the
  datasheet names it for users (or a maximum step of 0.25 ns). func then reads 0.016324 %FS at tt,
  0.013310 at ss_cold and 0.045436 at ff_hot, each within 1e-5 %FS of the figures before. In the
  partial sweep of doc/sweep.md, 735 CLK rises ran with the corners without a stop, and 362 without
  them gave one stop. The sources then moved into benches/edges.spice (clock_source and
  pulse_source, the same waveforms), and every bench that drives CLK, CLKA, EN or SEN takes them
  from there. The single PD and PRE edges of the core benches and the AVDD-level SEN of clk and
  model_switch keep their plain 2 ns edges.
- Check: the whole `make sweep` on commit 5b1fa95 (bias drawn, VINN pin, 75 runs) ran 1125 CLK
  rises with no stop (doc/sweep.md).

### A layout build failed when two ran at once
- Seen: in a clean-clone CI run on commit b91c3cd the fault bias_no_startup was not judged, because
  its build (`make netlists layout` in signoff's copy of the tree) stopped in KLayout with
  "No such file or directory: '/tmp/via_stack_code_pre.py'". The same build had passed in the run
  on b01bda1.
- Cause: the kit's PCell library writes each preprocessed PCell module to TMPDIR under a fixed
  name, imports it and deletes it. signoff builds the fault copies at the same time, so one
  KLayout process deleted the file that another was about to import.
- Fix: the Makefile gives each cell's KLayout run a TMPDIR of its own under build/tmp. The six
  cells' pictures from layout/plot.py came out byte-identical after the change.

### Failure lines of the logic bench read as figures
- Seen: rtl/tb/run_logic.sh on a copy with seq_release_early applied (planted again against the
  synchroniser with its first flop on the CLK fall) printed its first failures as "# FAIL at
  2005500 ns: sen = 1, model 0". The time was in ps with an "ns" label, and signoff scans a command
  bench's output for every "name = number" text, so each such line also reads as a figure named
  after the output.
- Cause: `%0t` prints in the simulation precision (1 ps), and the message used "=".
- Fix: the testbench prints `$realtime` as "%0.1f ns" and "sen is 1, model 0". The patched copy
  then printed "# FAIL at 2005.5 ns: sen is 1, model 0" and failures = 5020, the clean tree
  failures = 0.

### Block currents could not be probed inside the IP
- Seen: `.probe I(Xm.Xl1:1)` and `.probe I(Xm:vdd)` in a scratch deck with a subcircuit inside a
  subcircuit were ignored by ngspice 45 ("Could not find the instance line", "Node vdd is not
  available"). Its .probe adds zero-volt sources to top-level instances only, so the power bench
  could not split the AVDD current of `Xdut ... kaus2d` by block.
- Fix: benches/power.sp places the blocks of kaus2d and kaus2d_core at its top level, net for
  net, each block's supply through its own zero-volt source, and post.py fails unless that copy
  matches spice/ instance for instance and every block sits on its own source. The whole current
  read 270.277 uA at tt (run folder build/model/power_tt), the same as in the CI run before the
  change.

### CI time: a 20 ns maximum step in the quiet phases
- Seen: the CI run before this change took about 1484 s on 8 cores, of which the spec check took
  1029 s, CPU-bound. ngspice's maximum step defaults to the print step, so every transient stepped
  at most 2 ns, also through the quiet half of each hold and sample phase.
- Fix: tran's fourth argument (tmax) is 20 ns in thd, thd_diff, func, func_diff, settle, offset,
  model_core and model_net. Every PWL corner of a source still ends a step and restarts the next
  one small, so the clock edges stay resolved. The runs keep about 60 % of their time points (40 %
  for settle) and take 20 to 40 % less CPU time.
- Check, every analog leaf extracted: each bench at tt before and after the change (run folders
  build/model/ci_BENCH_tt_2n and ci_BENCH_tt_20n, build/model/m_tt for the model bench before),
  then after the change at ss_cold and ff_hot against the CI run before it
  (ci_BENCH_CORNER_20n). No figure moved by more than 1.7 % of its margin (model.offset_diff_mv
  at ff_hot: -0.014857 to -0.014944 mV, margin 0.0051 mV). The offset bench ran all 30 mismatch
  samples (ci_offset_tt_20n), the largest change of a sample being 0.0004 mV.
- Not kept: powerup at ss_cold stopped with "Timestep too small" at 12.5 us, a CLK rise after
  release (ci_powerup_ss_cold_20n), the stop of the CLK-rise notes above, which the CI run passed
  with the 2 ns step. The power bench at plain ss_cold (-40 C, a condition outside its rows, which
  run at tt and at 125 C) stopped at 29 ns in the supply ramp, node vcm (ci_power_ss_cold_20n),
  where a 20 ns step spans a fifth of the ramp. With the 2 ns step the same run passed
  (ci_power_ss_cold_2n). Both benches keep the default step. Since such stops move with any
  change of a deck, a pass of the kept benches at the three corners does not rule them out. A
  maximum step held at 2 ns over the supply ramp is the next lever to try.
- Redone on the 12-unit OTA: the model bench at ss_cold read model_offset_diff at -0.00398 mV with
  the 2 ns step (scratch run build/lead15/model_ss_cold, commit f53776f) and -0.00429 mV with the
  20 ns step (release 6 of doc/design_review.rst), a move of 7.8 % of the margin of the band derived
  again in this stage (-0.008 to +0.008 mV). model_core.sp and model_net.sp went back to the default
  step. On the same design, with the 2 ns step against the 20 ns step of release 6: settling at
  ss_cold 8.25e-4 and 5.22e-4 % (0.6 % of the margin), thd at ss_cold -70.798 and -70.764 dBc
  (0.3 %), func at ff_hot 0.013805 and 0.013715 %FS, func_diff at ff_hot 0.024419 and 0.024428 %FS
  and cm_rejection 0.0022392 and 0.0022384 %FS, thd_diff at ss_cold -78.842 and -78.819 dBc (each
  under 0.2 %). The 2 ns runs are scratch copies of the decks (build/amp and build/chk folders).

The table gives each bench's run time (wall clock of one ngspice run on one core) and figure
before and after. Times before are from the runs of the deck before the change at tt, and from
the CI run's folder at the other corners, where eight runs shared the eight cores.

| bench | corner | time before (s) | time after (s) | figure | before | after | margin |
|---|---|---|---|---|---|---|---|
| thd | tt | 423 | 334 | thd_dbc (dBc) | -71.362 | -71.341 | 11.36 |
| thd | ss_cold | 454 | 355 | thd_dbc (dBc) | -70.758 | -70.744 | 10.76 |
| thd | ff_hot | 390 | 322 | thd_dbc (dBc) | -71.682 | -71.667 | 11.68 |
| thd_diff | tt | 437 | 354 | thd_dbc (dBc) | -79.317 | -79.290 | 19.32 |
| thd_diff | ss_cold | 454 | 368 | thd_dbc (dBc) | -78.775 | -78.737 | 18.78 |
| thd_diff | ff_hot | 403 | 320 | thd_dbc (dBc) | -80.526 | -80.514 | 20.53 |
| func | tt | 182 | 141 | err_pct (%FS) | 0.0089724 | 0.0089533 | 0.991 |
| func | ss_cold | 200 | 169 | err_pct (%FS) | 0.0116628 | 0.0116610 | 0.988 |
| func | ff_hot | 181 | 140 | err_pct (%FS) | 0.0320086 | 0.0320040 | 0.968 |
| func_diff | tt | 112 | 89 | err_pct, cm_step_pct (%FS) | 0.015274, 0.0017626 | 0.015256, 0.0017628 | 0.985, 0.098 |
| func_diff | ss_cold | 118 | 93 | err_pct, cm_step_pct (%FS) | 0.013940, 0.0012668 | 0.013937, 0.0012667 | 0.986, 0.099 |
| func_diff | ff_hot | 102 | 82 | err_pct, cm_step_pct (%FS) | 0.043736, 0.0021269 | 0.043734, 0.0021272 | 0.956, 0.098 |
| settle | tt | 54 | 33 | err_pct (%) | 1.108e-6 | 2.689e-6 | 0.050 |
| settle | ss_cold | 71 | 43 | err_pct (%) | 1.898e-6 | 2.132e-6 | 0.050 |
| settle | ff_hot | 63 | 35 | err_pct (%) | 2.2573e-4 | 2.2666e-4 | 0.050 |
| offset | tt, 30 samples | 40 a sample | 31 a sample | vos_mv, worse end of mean +/- 3 sigma (mV) | -8.761116 | -8.761108 | 11.24 |
| model | tt | 193 | 150 | agree_pct, gain_err_diff_pp, offset_diff_mv | 0.0039239, 0.0050612, -0.013667 | 0.0039032, 0.0050491, -0.013693 | 0.096, 0.0049, 0.0063 |
| model | ss_cold | 178 | 153 | agree_pct, gain_err_diff_pp, offset_diff_mv | 0.0035274, 0.0047434, -0.011477 | 0.0035280, 0.0047434, -0.011401 | 0.096, 0.0053, 0.0085 |
| model | ff_hot | 154 | 133 | agree_pct, gain_err_diff_pp, offset_diff_mv | 0.0045770, 0.0058519, -0.014857 | 0.0045792, 0.0058463, -0.014944 | 0.095, 0.0041, 0.0051 |
| rnm | tt, ss_cold, ff_hot | 55, 57, 52 | 54, 55, 49 | rnm_diff_pct (%FS) | 1.4e-14 | 1.4e-14 | 0.01 |
| powerup (not kept) | tt | 153 | 96 | first_ready_err_pct (%) | 1.2476e-4 | 1.2647e-4 | 0.0999 |
| powerup (not kept) | ss_cold | 159 | stopped | first_ready_err_pct (%) | 5.78e-5 | none | 0.0999 |
| powerup (not kept) | ff_hot | 137 | 107 | first_ready_err_pct (%) | 2.5644e-4 | 2.5496e-4 | 0.0997 |
| power (not kept) | tt and tt at 125 C | 283 | 202 | iavdd_ua, ipd_ua at 125 C (uA) | 270.277, 0.0075747 | 270.28, 0.007574 | 430, 0.99 |
| power (not kept) | ss_cold at 125 C | 122 | 96 | ipd_ua (uA) | 0.0045324 | 0.0045319 | 0.995 |
| power (not kept) | ff_hot at 125 C | 122 | 92 | ipd_ua (uA) | 0.0181459 | 0.0181449 | 0.98 |

The CI run before the change took the run times below, in seconds, taken from its run folders as
the time from a run's first file to its last (eight runs on eight cores). The offset bench runs at
tt only, its 30 samples taking 36 to 41 s each; the power bench runs at tt and at 125 C at each
corner.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| thd | 414 | 454 | 390 |
| thd_diff | 412 | 454 | 403 |
| wake | 184 | 192 | 161 |
| func | 185 | 200 | 181 |
| model | 166 | 178 | 154 |
| powerup | 143 | 159 | 137 |
| power | 132 (tt), 123 (125 C) | 122 (125 C) | 122 (125 C) |
| func_diff | 106 | 118 | 102 |
| settle | 64 | 71 | 63 |
| rnm | 55 | 57 | 52 |
| clk | 20 | 21 | 19 |
| startup | 13 | 14 | 14 |
| loop | 9 | 10 | 9 |
| offset | 1132 in all | | |

## 2. OTA and CMFB (kaus2d_ota, kaus2d_cmfb)

Figures from the schematic unless a note says extracted; runs in doc/blocks/ota_cmfb.md.

1. loop.sp: "OTA gain" read as v(out)/v(in) in Tian's voltage-injection run never crossed 1 (the
   OTA output node is driven by the injection source there, not by the load). Fix: A = T/beta with
   beta taken from the intact current-injection run.
2. Bench control scripts lost their figures: ngspice vectors made after an analysis live in that
   plot only, and `reset` drops them. Fix: every figure and accumulator is made before the first
   analysis; other plots are named through `{$plot}.vector`.
3. First replica bias in the benches (long diodes for VBPC and VBNC) put the MPU load drains only
   0.54 V below AVDD (load gds 7 times the tail's). Resized it; later replaced it by `kaus2d_bias`.
4. Gain at VCM +/- 0.5 V was 69.9 dB at tt with 4 MNC units at 10 uA a side. Fix: 8, then 10, MNC
   units sharing the branch current (+2 dB at the edges with the replica bias).
5. Per-output slew was 14.8 V/us: branch current 40 uA < I_tail/2 = 60 uA, so the sourcing output
   was limited by the branch. Fix: tail 100 uA, branches 50 uA = I_tail/2 (same 200 uA).
6. loop.sp at ss_cold, PH1 state: the .op failed silently and ngspice fell back to a transient op
   (output CM 1.12 V, x node 0.37 V off VCM). Fix: `.options itl1=1000 rshunt=1e13`, a fresh .op
   for each state (alterparam + reset), and a check: the x node (1 Gohm to VCM, nothing else) must
   sit on VCM, or the figures are zeroed.
7. loop.sp at ff_hot: op CM 60-81 mV off VCM. Causes: (a) leakage of the PMOS n-well junctions of
   the CMC/SB switches at 125 C through the bench's 1 Gohm DC paths (18-21 mV; a bench artifact
   since the real CMC is refreshed every period, but it also showed that PMOS on CMC is not needed),
   and (b) the bias block's PMOS and NMOS unit currents differ by about 2.6 % at ff_hot, about 6 uA
   a side. Fix: NMOS-only switches on CMC and SB, 4 instead of 3 of the 10 sink units on CMC: 31.5 mV.
8. ota_ac.sp slew transient at ss_cold: "timestep too small". Fix: `.options method=gear reltol=1e-4`.
9. The first hand offset sum (1.61 mV at tt) left out the kit's 3 nm length draw, which is 0.6 % of
   beta per instance at L = 0.5 um; the 30-sample mismatch run read 1.95 mV. Fix: the sum includes
   width and length draws (1.71 mV).

10. Output offset 3 sigma -16.2/+14.9 mV against +/-20 mV (CI run on dda453f), about 1.5 times
    the hand sum, with 2u/2u sinks. Cause: the sinks' share (1.24 mV input-referred) equalled the
    pair's. Fix: 4u/4u sink units (same W/L, four times the area) and the bias block's replica units
    with them, which keeps CMC near VCMREF and the sinks 0.106 V out of triode at ff_hot. The
    30-sample 3 sigma is then -12.7/+12.4 mV on the schematic and -9.2/+9.9 mV extracted.
11. Layout, OTA: two rows tapping the TAIL track from opposite sides put their Via1s too close
    (V1.a, V1.b). Fix: the second tap shares the first tap's via.
12. Layout, OTA: unused gate contact pads on the pair's fingers broke the Metal1 minimum area
    (M1.d). Fix: contacts only under the fingers that carry a gate stub.
13. Layout, CMFB: the N-well ended 0.24 um past the ntap1 row, under the 0.62 um of NW.e1. Fix:
    the well is drawn 0.62 um past it.
14. Layout, both: the kit's via_stack PCell compares its via counts as integers, so a string
    parameter raised a TypeError, and one via a level left Metal2 to Metal5 pads of 0.058 um2,
    under the 0.144 um2 minimum (M2.d to M5.d). Fix: layout/kit.py passes integers through, and the
    cells draw their vias as plain rectangles with 0.38 um pads.
15. loop.sp printed "DM loop gain at 10 Hz" where the bench's 1 Gohm DC paths, not C_F, set the
    feedback (beta near 1), so it was the OTA's gain. Fix: the loop gain is A at 10 Hz times beta
    at 10 kHz (dm_loop_gain_db, 73.6 dB at tt extracted), and the 10 Hz figure is printed as the
    return ratio with the bench's DC paths.

16. Stage 6, 12 units at a third of the current, first cut (schematic, `signoff sim
    benches/amp_schematic.toml ota_ac --schematic`, run folders build/amp/a1_*): 2u/8u sinks under
    the old flat drain bias (MNX, a wide diode near threshold) sat in triode at ff_hot (sink margin
    -0.49 V, gain 50.1 dB, output CM 420 mV off). Cause: a constant-gm bias holds gm, so a sink's
    Vdsat follows I_U, which spans 2x over the corners, and more for a long device that is
    hot, while V(ND) from MNX falls with temperature. Fix: VBNC from a long diode (MND, Vt +
    2 Vov) in the bias, so the sink drains track the sinks' own Vdsat, and 2u/7u sinks (section 4 of
    doc/blocks/ota_cmfb.md).
17. ota_ac.sp at ss_cold read no slew: the measure found no crossing of -0.5 V. Cause: at a third of
    the current the outputs take more than the bench's 300 ns to cross from rail to rail. Fix: input
    steps at 20 ns, 1 us and 2 us, run to 2.7 us. The plain 2 ns edge at 2 us then stopped the
    ss_cold run with "timestep too small" (node vcm); a PWL corner every eighth of the two later
    edges lets it finish.
18. OTA noise in the model at ff_hot (`signoff sim signoff/kaus2d.toml model --schematic`, run
    folder build/amp/a2_model_ff): 119.6 uVrms with tail 6 and loads 3 + 3, total 201.6 against the
    190 goal. A `.noise` run of benches/model_noise.sp with a per-device summary gave the pair 37 %,
    the sinks 38 % and the loads 18 % of the OTA's noise power. Lower-gm sinks (2u/7u) and tail 8
    with loads 2 + 2 (the pair takes two thirds of the current) gave 111.5 uVrms; the sinks'
    headroom at ff_hot allows no lower gm. Fix: both, and 1 pF to VSS on each output (cap_cmim 25.8
    um), which cuts the hold bandwidth and so the integrated noise: 94.6 uVrms, total 187.4 uVrms
    extracted (build/amp/x4_model_ff_hot). Settling at ss_cold stays at 8.3e-4 % at 450 ns
    (build/amp/x3_settle_ss_cold).

## 3. Bias (kaus2d_bias)

From the block's design notes (doc/blocks/bias.md); figures of notes 1 to 3 from the schematic,
runs named there.

1. Cascode drops out of the window with a resistor replica. First cut: VBNC and VBPC from a diode
   replica over an rppd carrying I_U (drop = I_U R). The drop followed I_U * R, which spans 1.8x over
   the corners (I_U 7.2 to 15.7 uA). Figures: MNU drain 0.54 / 0.68 / 0.96 V and MPU drop
   0.60 / 0.77 / 1.10 V (ss_cold / tt / ff_hot), outside 0.55-0.8 and 0.65-0.9. Fix: wide diodes
   near threshold (MNX, MPY) in place of the resistors. Their Vgs at I_U falls with temperature while
   I_U rises, and the two nearly cancel: 0.60-0.76 V and 0.70-0.87 V.
2. First value of R1 (96 um, 25 kohm, from a square-law estimate) gave 6.2 uA at tt. Cause: body
   effect on MN2 and moderate inversion. Fix: R1 set from the simulated core, 72 um gives 10 uA.
3. A check of the start-up fault first read "starts anyway" in both cases. Cause: in the scratch deck
   an include path resolved to the full cell, so nothing was removed. Fix: absolute paths. The
   results above come from the corrected runs.
4. The drawn R1 (8 stripes, 7 bends) extracts in Magic as one rppd of l = 78.38 um with no bend
   count, the length of the drawn path. Simulated so, R1 would be 9 % high and I_U low. Cause: the
   kit's model counts (b + 1) l plus the bends, while the layout reading is a plain length. Fix:
   the schematic takes the PCell's l and b (7.89 um, 7, which the model reads as 71.99 um), and
   the netlist that signoff simulates carries the same.
5. The first floorplan put R1 and both capacitors to the right of the transistor rows, 90.2 x 66.1 um
   (5956 um2), larger than the OTA (4634 um2), because the tall MNX and MPY set the height of two
   rows and the capacitors added a column of their own. Fix: CVCM and CSU over the rows, with the
   wiring under them kept on Metal1 and Metal2, and R1 beside the core row: 58.0 x 66.1 um
   (3834 um2), DRC clean and LVS matched.
6. Stage 6, 4 units at I_U = 5.5 uA, start-up from PD release (`signoff sim signoff/kaus2d.toml
   startup --schematic`, build/amp/a5_start_*): 2.02 us at ss_cold and 1.35 us at tt, over the 2 us
   row. Cause: the 1u/1u injector started the core slowly, and VBNC, VCMREF (2 pF) and VBPC then
   followed one after the other at I_U or less. A 4u/0.5u injector (build/amp/a7_start_*) gave 0.67
   to 0.75 us, with VBP pulled 0.5 V under its final value and a slow return (the core's own time
   constant on about 1 pF of PMOS gates).
7. A second injector that shared its PDB switch node with MS1 (build/amp/a6_start_tt) tied NA to
   VCMREF through MSW and MSK in operation: bias current 35.2 uA against 22.7 uA at tt. Fix: its own
   node (NK).
8. MS3 gated by VCMREF alone, to hold the start-up until VCMREF is up (schematic variants at
   ss_cold, the same bench on copies of the tree): the supply ramp case stayed dead at 0.65 uA,
   because the VCMREF kick discharged SU before the core could run. Fix: MS3 (gate NA) in series
   with MS3B (gate VCMREF), the VCMREF kick (MS4) and a VBNC kick (MS5) from AVDD, and a 2u/1u
   injector: 0.34, 0.40 and 0.44 us at tt, ss_cold and ff_hot extracted (build/amp/x2_startup_*).
   Injectors of 1u/1u to 4u/1u moved single corners by up to 0.4 us.
9. With the kicks, the planted fault that puts only MS1's gate on VSS no longer leaves a dead bias:
   MS4 and MS5 keep conducting from AVDD (36 uA at tt, schematic) and bias_startup passes at tt and
   ss_cold. Fix: the fault puts the gates of MS1, MS4 and MS5 on VSS, and the bias then stays dead
   (12 us run length at tt, extracted).
10. Layout: with the shorter mirror row (4u MPY), CSU came down onto CVCM (MIM.b, TM1.b) and their
    bottom plates shorted AVDD to VSS in LVS. Fix: CVCM 0.8 um lower and CSU placed at least 2.2 um
    above it.

## 4. Switches, switch network, level shifter, clock generator

From the block's design notes (doc/blocks/switch_clock.md); figures from the schematic, runs named there.

1. **Placeholder kaus2d_tg.**
   - Cause: the scratch cell held only an NMOS, with no PMOS on ENB, so it could not pass the upper
     half of the range.
   - Fix: the cell was replaced by the complementary unit above.
2. **S1p sized with one wide device.**
   - Cause: a single NMOS 20u / PMOS 100u device read 153 ohm at ss -40 C, against 126 ohm for 10
     separate 2u/10u units (narrow-width behaviour of the model).
   - Fix: S1p is built from units, and tg_ron measures the units as built.
3. **S1p of 10 units missed the variation limit.**
   - Cause: it read ron_var 104 ohm at the ss, 125 C crossing (74 ohm at ff_hot).
   - Fix: 12 units, which read 87 ohm there and 62 ohm at ff_hot.
4. **First delay stages too short.**
   - Cause: D1/D2 and F/G with L=1u gave t_e = 0.64 ns and t_12 = t_21 = 1.1 ns at tt, against
     1-3 ns and >= 2 ns.
   - Fix: L=2.5u (t_e) and L=3.5u (feedback). The fastest case, ff -40 C, then reads t_e 1.37 ns and
     t_12 3.07 ns.
5. **clk bench over its time budget.**
   - Cause: a 0.05 ns maximum step over 9.5 us took 6 minutes at tt.
   - Fix: the step was left to ngspice (`.tran 1n 7.5u`), which brought the run to 28 s.
   - Check: a scratch rerun of the final tt deck with a 0.05 ns maximum step gave hold, t_e, t_12
     and t_21 within 0.005 ns of the default-step figures.
6. **clk bench operating point failed at ss -40 C, AVDD 3.6 V.**
   - Cause: the cold .op of the two latches did not converge (gmin and source stepping both
     failed).
   - Fix: the supplies, VCM and VIN ramp up from zero over 0.1 us, so the transient starts from the
     all-zero point. That point always converges, and SEN low then sets the state.
7. **Model offset row missed once S1n became a 12-unit bank.**
   - Seen: with the VINN pin (S1n of 12 kaus2d_tg units from VINN, tied to VCM in the bench), the
     model bench at tt read offset_diff_mv -0.0029 mV, outside the band of model_offset_diff (-0.05
     to -0.01 mV). The model's offset moved from -0.0808 to -0.0468 mV and the core's from -0.0562
     to -0.0438 mV, against a run of the same bench on commit 822fc66 (`signoff sim` at tt, both
     with the OTA and CMFB extracted). The other model figures moved by less than 0.0012 %FS or
     0.0005 pp.
   - Cause: the band sat on the 0.023-0.032 mV residual between model and core, placed there
     because its cause was unknown. With equal S1 banks on both sides the residual falls to
     0.003-0.007 mV, so most of it came with the unequal S1p and S1n banks (12 and 4 units), which the
     model's injection bench weighs differently from the core. The path is not found.
   - Other corners: the difference reads -0.0073 mV at ss_cold and -0.0060 mV at ff_hot, against
     -0.023 and -0.032 mV in the CI run on c4db777. With the new figures, half the model's offset gives +0.0205, +0.0054
     and +0.0293 mV (tt, ss_cold, ff_hot), twice it -0.0497, -0.0327 and -0.0765 mV, and its sign
     reversed +0.0906, +0.0434 and +0.1350 mV.
   - Fix: the band was derived again with the bias drawn and the edge corners of the sources:
     -0.020 to +0.002 mV. It contains zero and the figures as built in the CI run on d6e83f0
     (-0.0029, -0.0072, -0.0080 mV), and the model rerun with half, twice and the negative of its
     injection term falls outside it at every corner (doc/blocks/model.md, section 4).
8. **Early phase too late at ff_hot once the generator was drawn.**
   - Seen: with the shifter, the generator and the CMFB extracted, the clk bench read t_e 2.44 ns at tt
     and 2.905 ns at ff_hot, 0.095 ns from the 3 ns limit, against 2.02 and 2.41 ns for the schematics
     under the same loads (`signoff sim signoff/kaus2d_clk.toml clk`, with and without `--schematic`).
   - Cause: the wiring of the slow delay chain. The extraction puts 8.0 fF on d1 and 6.8 fF on edn,
     about as much as the gates that D1 and D2 drive, and the schematic had no estimate there. PH1's
     own wiring was ruled out: moving F1/F2 beside the PH1 driver took PH1 from 38.5 to 10.9 fF and
     moved t_e at ff_hot only from 2.905 to 2.886 ns.
   - Fix: D1 and D2 at L=2.2u (was 2.5u). Drawn, t_e read 1.83-2.39 ns at the three corners and
     1.36 ns at the fastest case (ff, -40 C, 3.6 V), with the switch network as its schematic.
9. **Clock generator's first floorplan loaded its own phases.**
   - Seen: with every pin on the right and the feedback inverters beside the latch at the left,
     PH1 carried 38.5 fF of wiring and the latch outputs a and b 25.4 and 28.1 fF (extraction of
     that GDS).
   - Cause: PH1 and PH2 ran the length of the 64 um row, once in each track channel, to reach F1 and
     G1.
   - Fix: the latch in the centre, the ph1 side and its pins to the left and the ph2 side to the
     right, each feedback pair beside the driver it senses. PH1 fell to 10.9 fF and PH2 to 8.5 fF.
10. **Early phase close to its lower limit with the switch network drawn.**
   - Seen: with the drawn kaus2d_swnet in the clk bench as well, t_e fell to 1.62-2.21 ns at the three
     corners and 1.22 ns at the fastest case, 0.22 ns from the 1 ns limit.
   - Cause: the network's extraction puts 47 fF of wiring on PH1E, against about 15 fF of S2 gates,
     and PH1E's driver E4 (0.5u/1.25u) is the smallest of the six, so ph1e falls later and nearer to
     ph1.
   - Fix: D1 and D2 at L=2.35u. With every cell of the bench drawn, t_e reads 1.80-2.45 ns at the three
     corners and 1.35 ns at the fastest case, and 1.48-2.63 ns with the network as its schematic.
11. **Gate-row risers off the drawing grid.**
   - Seen: the kit's DRC deck flagged Via2 and Metal3 as off the 5 nm grid in the first level
     shifter GDS.
   - Cause: each riser was placed at the mean of its net's tap positions.
   - Fix: the riser centre is rounded to 0.1 um in layout/kit.py.
12. **Pins of the drawn switch network outside their Metal2.**
   - Seen: the kit's DRC deck flagged Pin.f_M2 at nine left-edge pins of the first kaus2d_swnet GDS.
   - Cause: each pinned track started at the centre of its pin, so part of the pin shape had no
     Metal2 under it.
   - Fix: every pinned track reaches the cell edge.
13. **Input coupled across the open S1 banks.**
   - Seen: the first extraction of kaus2d_swnet put 20.9 fF between VIN and xp (and between VINN and
     xn), in parallel with the open switch.
   - Cause: all twelve columns of a bank had the same orientation, so each xp stripe faced the VIN
     stripe of the next column over the 12 um of the two devices, besides the coupling within each
     device.
   - Fix: neighbouring columns are mirrored, so facing stripes share a net (in S4 too). VIN to xp fell
     to 12.6 fF.
14. **Phase tracks of the switch network coupled to each other.**
   - Seen: with the first drawn network, PH1E carried 47 fF of wiring, 24.8 fF of it to PH1 and 18.4 fF
     to PH2, and the model bench at tt (`signoff sim signoff/kaus2d.toml model --corner tt`) read
     model_gain_err_diff -0.0203 pp and model_offset_diff +0.061 mV, both outside their bands. The
     core's gain error read -0.0018 %, against -0.0262 % for the SPICE network in a copy of the same
     tree.
   - Cause: the three gate tracks of each strip ran 80 um at the 0.52 um track pitch, so the phase
     edges and the time from ph1e to ph1 changed with the layout. A copy of the run with the network's
     phase-line capacitances removed from the extracted netlist gave a core gain error of -0.0256 % and
     an offset of -0.038 mV, back at the SPICE network's -0.0262 % and -0.042 mV. Removing the
     12.6 fF from VIN to xp instead changed nothing (-0.0011 %).
   - Fix: the phase tracks are 1 um apart. PH1E fell to 19.3 fF (8.1 fF to PH1), and at tt
     model_gain_err_diff reads -0.0018 pp and the core's gain error -0.0203 %.
15. **Model offset row missed with the switch network drawn.** Recorded with the gain row in
   section 5, item 5.
16. **ph1e's lead over 3 ns at the fast, hot, low-supply crossing.**
   - Seen: `make crossings` with every leaf drawn (working tree after commit f7e62e4) read
     clock_early 3.077 ns at x_ff_hot_3v0 (ff, 125 C, 3.0 V), over the 3 ns limit, and 1.68-2.60 ns
     elsewhere. The locked corners read at most 2.60 ns (ff_hot, 3.6 V).
   - Cause: D1 and D2 at L=2.35u were sized for the first drawn network, whose PH1E carried 47 fF
     of wiring (item 10). The final network carries 19.3 fF, so ph1e falls earlier and the lead grew
     by about 0.15 ns at every corner, and the low supply at 125 C lengthens the long-L delay chain
     the most.
   - Fix: D1 and D2 at L=2.15u. The lead reads 1.30 ns at ff, -40 C, 3.6 V (the shortest) and 2.71 ns
     at x_ff_hot_3v0 (the longest), with about 0.3 ns to each limit. Both cases are now corners of
     signoff/kaus2d_clk.limits.toml, so CI holds every clock row there.

## 5. Model (model/kaus2d, benches/model_bench.py)

Figures from the model bench at tt, extracted OTA and CMFB, in scratch run folders.

1. **Input levels read on the VIN pin.**
   - Cause: the first reader took VIN - VCM from the pins at each ph2 rising edge. S1p's opening
     kicks the VIN pin through the 1 kohm source by about 1 mV for a few ns, so the levels were off
     by up to 1.4 mV and the core's line read a gain error of +0.12 % instead of -0.026 %.
   - Fix: the levels are read from the bench sources (vin0, vcm0).
2. **Switch deck took 90 s.**
   - Cause: a leading .op solved the whole deck, the clock generator's latches included.
   - Fix: no separate .op. The transient part starts from zero supplies, and the DC, AC and
     transient analyses each find their own operating point, so the deck runs in about 4 s.
3. **First model fault not caught.**
   - Cause: the PMOS cascode bias diode MPY of kaus2d_bias at 2.4u instead of 24u lowered the OTA's
     gain at +/-0.8 V from 10300 to 6150 at ss_cold, a gain error of -0.030 %, well inside the
     0.1 % bound of model_gain_error.
   - Fix: the planted fault is the 6 pF summing-node estimate of kaus2d_swnet, which lowers beta
     about four times.
4. **Model distortion 20 dB below the circuit's.**
   - Seen: the model gave -88.7 to -93.9 dBc at 29/64 MHz against the thd bench's -68.6 to -70.0 dBc
     (CI run on commit 2bf8116). The circuit's THD is almost all second harmonic (-70.4 dBc at tt).
   - Checks: scratch copies of the thd bench at tt gave -91.3 dBc with a 10 ohm source in place of
     the 1 kohm, and -88.4 dBc at 3/64 MHz, so the distortion follows the input slope through the
     source.
   - Cause: the model's lag was (R_source + R_on(V)) C_I. The 1 kohm source also charges S1p's
     channel and junctions, and the PMOS of the 12 units turns on between 1.1 and 1.5 V, so the
     capacitance at the VIN pin steps from 1.21 to 1.49 pF (tt). Its lag through the source moves
     by 0.28 ns over the range.
   - Fix: model_switch.sp measures the VIN pin capacitance C_VIN(V) in the sample phase at 17
     levels, and the lag is R_source C_VIN(V) + R_on(V) C_I. The model then gives -69.7 dBc at tt
     against -69.3 dBc on the circuit. The circuit is unchanged, because the thd row is met with
     8.6 dB to spare.
5. **Model gain and offset rows missed with every leaf drawn.**
   - Seen: with every analog leaf extracted (`signoff run signoff/kaus2d.toml` on the working tree
     after commit 52b1176), model_gain_err_diff reads -0.0126, -0.0058 and -0.0186 pp (tt,
     ss_cold, ff_hot) against +/-0.01 pp, and model_offset_diff +0.0257, +0.0112 and +0.0197 mV
     against -0.020 to +0.002 mV. model_agreement holds at 0.0044-0.0120 %FS (limit 0.1), and the
     model's own gain error at -0.020 to -0.073 %.
   - What moved: with the switch network drawn and the clock generator and shifters as
     schematics, the core read a gain error of -0.0203 % and an offset of -0.0331 mV at tt. Drawing
     the generator and shifters moved the core to -0.0095 % and -0.0086 mV, and the model's offset
     by the same +0.025 mV through its injection term (model_switch.sp with the same cells), but not
     its gain. The offset residual comes with the drawn network, the gain residual with the drawn
     generator.
   - Where it is: at tt the core less the model is +27 to +40 uV at every positive level and at
     -0.16 and -0.05 V, and -105 to -138 uV at every level from -0.27 V down, a step between VIN =
     1.23 V and 1.34 V, where the PMOS of S1p turns on. With the generator drawn the step doubled
     (-8 to -60 uV before). A scratch probe of the core at tt shows S1p's opening kicking xp by
     +268 mV at VIN = 2.3 V and -59 mV at 0.81 V, so the OTA, open loop between ph1's fall and ph2's
     rise (t_12, 4.2 ns with the generator's schematic and 6.1 ns drawn), runs its outputs one way
     or the other by the sign of that kick. The model has no such term, since it takes the S2
     injection at VIN = VCM with the outputs held.
   - Ruled out: simulator tolerance (reltol 1e-5 in a copy of the core run moved the core by at most
     2 uV and its line by 0.0001 pp and 0.0016 mV), and the network's capacitive asymmetry (the
     extracted network with every P/N pair of couplings made equal moved the core's offset from
     -0.0086 to -0.0077 mV).
   - Attempt 1: the phase tracks of the network 1 um apart (item 14 of section 4), which brought
     the gain row back to -0.0018 pp while the generator was a schematic.
   - Attempt 2: model_switch.sp loads the phases with the core's own wire estimates (20, 10 and
     15 fF, 5 fF on CLKH) in place of 15 fF on each. The injection term moved from -0.0085 to
     +0.0171 fC, and the offset row read +0.0257 mV at tt.
   - Attempt 3: the CMFB added to model_switch.sp's injection part, loading the phases and the VCM
     net as in the core: +0.0192 fC, and +0.0278 mV at tt. Not kept.
   - Attempt 4, the cause (scratch copies of the model bench's core deck at tt, every leaf
     extracted, on the working tree after commit 305aa17):
     - The OTA is not in it. The core with its OTA replaced by a linear transconductor (gain about
       3e6) leaves the same residual about the core's line as the core itself, within 15 uV at every
       level, the step between 1.23 and 1.34 V included.
     - The non-overlap gap is not in it. With the generator replaced by ideal phases of the drawn
       generator's timing (0.75 ns edges), t_12 of 2, 3, 6.04 and 12 ns gave the same 16 held
       values to 1 uV, and the step was gone (residual within 13 uV of the line).
     - The drawn generator's edges are. The step between -0.27 and -0.16 V reads +100 uV as
       built; with ideal PH1B alone (the rest drawn) -21 uV, with ideal PH1E and PH1EB alone
       +32 uV, with ideal PH1 or PH2 alone +100 uV. 1.2 ns after ph1e falls, before S1 opens,
       gp - gn already differs by level (+0.36, -0.15, -0.58 and +0.56 mV at VIN = 1.23, 1.34, 2.30
       and 0.70 V), so S2's charge divides between each summing node and VCM by what the x node
       and the phase lines show it while it opens, and that moves with S1p's channel, which loads
       PH1B only above about 1.3 V. The error belongs to the network and its clocks and depends on
       the level; a charge taken at VIN = VCM with the outputs held cannot hold it.
   - Fix: benches/model_net.sp runs the network, the drawn level shifter and generator with the
     core's wire estimates and the CMFB's load, the 16 levels of the core's deck
     (benches/levels16.spice), and a linear transconductor with the OTA's unity gain and input
     capacitance in place of the OTA. Its held error Verr,net(V) is a table of the model, read
     linearly between the levels, and replaces the S2 charge term; the injection part of
     model_switch.sp is gone. `signoff sim signoff/kaus2d.toml model` at each corner on that
     working tree: model_gain_err_diff +0.0051, +0.0047 and +0.0059 pp, model_offset_diff
     -0.0137, -0.0115 and -0.0149 mV (tt, ss_cold, ff_hot), both met at every corner; both rows
     left signoff/pending, and neither band moved.
   - Left: the offset residual of about -0.013 mV. The network bench's offset moves with its
     amplifier (-0.0227 mV at tt as built, -0.0060 mV without C_in,ota, -0.0141 mV with five times
     the transconductance), so the real OTA's response while S2 opens carries about that much.

