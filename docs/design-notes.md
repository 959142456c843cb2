# kaus2d — design notes

Each design failure met while building kaus2d, with its cause and its fix. Figures name the run that
made them; all are from schematics (no block is drawn yet) unless a note says otherwise.

## Integration and benches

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
