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
