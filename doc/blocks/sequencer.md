# kaus2d_seq — wake-up sequencer

## 1. Function

kaus2d_seq brings the sample-and-hold out of power-down. While EN is low every flop is cleared, the
bias is powered down, the CMFB capacitors are held at their preset charge and the sampling switches
are open. When EN rises, PD falls at once so that the bias starts, and EN is synchronised to CLK by
two flops. The first takes EN on a CLK fall. The second samples the first on the following CLK rise,
and its output is the release (run): it releases the CMFB preset and enables the sampling switches,
so the first analog phase after release is a whole sample phase (CLK high). READY rises at the CLK
fall after release, with the first hold. Every hold that begins with READY high is valid. Each flop
of the synchroniser has half a period to resolve. The block is written in SystemVerilog
(rtl/kaus2d_seq.sv), runs on DVDD with sg13g2_stdcell cells and is clocked by CLK at 1 MHz.

The sequencer counts CLK edges and does not sense the bias, so EN must stay low until AVDD and DVDD
are both in range. The bias has at least 0.5 us from the PD fall to release and 1.0 us to the end of
the first sample phase.

## 2. Pins

The block has the following pins. The SPICE subcircuit appends VDD and VSS to them, in this order.

| pin | direction | function |
|---|---|---|
| clk | in | CLK, 1 MHz, 50 % duty cycle, high for sample |
| en | in | enable, asynchronous to clk, low for power-down |
| clka | out | analog clock, clk gated by the release |
| pd | out | bias power-down, the inverse of en |
| pre | out | CMFB preset, high until release |
| sen | out | sampling enable, high from release |
| ready | out | output valid, high from the clk fall after release |

## 3. States

The outputs in each state are listed below. WAIT_CYCLES (default 0) adds whole clk periods to SYNC,
as extra bias time before release.

| state | entered on | pd | pre | sen | clka | ready |
|---|---|---|---|---|---|---|
| OFF | en low (asynchronous clear) | 1 | 1 | 0 | 0 | 0 |
| SYNC | en high | 0 | 1 | 0 | 0 | 0 |
| RUN | first clk rise after the clk fall that takes en (plus WAIT_CYCLES rises) | 0 | 0 | 1 | clk | 0 |
| RUN, ready | next clk fall | 0 | 0 | 1 | clk | 1 |

## 4. Timing

The timing below follows from the RTL, with WAIT_CYCLES = 0 and CLK at 1 MHz. The read is the held
output 450 ns into the first hold with READY high.

| event | delay |
|---|---|
| en rise to the clk fall that takes it | 0-1.0 us |
| en rise to release (sen rise, pre fall, first clka pulse) | 0.5-1.5 us |
| release to ready rise and the first hold | 0.5 us |
| en rise to the first read | 1.45-2.45 us |
| en fall to the OFF outputs | asynchronous, no clock edge needed |

The longest wake comes with en just after a clk fall, and the shortest bias time with en just before
one. When en rises within the removal window of a clk fall, the first flop can take it on that fall
or on the next one, so the release may come one period later than the earliest case. It is never
earlier than half a period after en rose, and it always falls on a clk rise. Each WAIT_CYCLES adds
1.0 us to every delay from en rise. The clock path through the clock generator and level shifters
adds a few ns to the analog events. Note that clka rises with the release flop's output, just after
the clk rise, so the first analog clock pulse is shorter than a half period by one clock-to-output
delay.

## 5. Verification

The self-checking testbench (rtl/tb/kaus2d_seq_tb.sv) runs at WAIT_CYCLES = 0 and 2 in Icarus
(rtl/tb/run_logic.sh). A cycle model written apart from the RTL predicts every output, and the
outputs are compared with it on a 10 ns grid on which no edge falls. The checks are listed below.

| check | condition |
|---|---|
| outputs | pd, pre, sen, clka and ready equal to the cycle model at every comparison |
| release time | sen rises at least 0.5 us after en |
| first phase | sen rises on a clk rise, so the first phase after release is a whole sample phase |
| reset | every output known and at its OFF level 5 ns after en falls, for ten periods (reset test) |

The en input rises at 23 fixed phases of clk (from 499 ns before to 999 ns after a clk fall,
including 1, 2, 3, 5 and 10 ns on either side of it) and then toggles 60 times at random intervals
from a fixed seed.
A run prints its failure count, and a run that prints no count fails. The planted fault
seq_release_early (tests/faults/) takes the release from the first flop and must make the bench
fail.

## 6. Implementation flow

The block is taken through the stock OpenROAD flow for ihp-sg13g2 by flow/run.sh (`make flow`),
routed through the final step, with the settings below (flow/config.mk, flow/constraint.sdc). The
work folders are under build/flow.

| setting | value |
|---|---|
| synthesis | Yosys with the slang front end, typical Liberty |
| timing corners | slow (sg13g2_stdcell_slow_1p08V_125C) and fast (sg13g2_stdcell_fast_1p32V_m40C), from the PDK |
| derate | 5 % on cells and nets, early (0.95) and late (1.05) |
| clock | clk, 1000 ns, with an uncertainty of 0.5 ns for setup and 0.1 ns for hold |
| output budget | sen, pre and clka within 20 ns of the clk rise, ready within 20 ns of the clk fall |
| en | 20 ns bound from the pin to every flop (recovery) and to pd, with no hold or removal check |
| port environment | 2 ns input transitions, 20 fF on each output |
| die, core | 140 um x 140 um, core from 20 um to 120 um |
| placement density | 0.30 |
| clock tree | cluster size 8 and buffer distance 100 um, with timing repaired after the tree (SDC read again) |
| hold margin | 0.1 ns |
| routing | Metal2-Metal5, tracks at 0.48 um (x) and 0.42 um (y) on Metal1-Metal5, layer adjustment 0.3 |
| fill | sg13g2_fill_1 and sg13g2_fill_2, no decap cells |
| detailed-route seed | 20261 |

The en input is asynchronous. Its fall clears every flop at once, and its rise is taken in by the
first synchroniser flop while the later flops still hold 0 on their D pins, so its paths get a bound
instead of recovery and removal checks. The output budgets of the registered outputs count from the
mean clock arrival at the flops. The paths from the first flop (clk fall) to the release flop (clk
rise) and from the release flop to the ready flop (clk fall) are half-period paths, which the
clock definition already times, so they need no constraint of their own.

## 7. Flow results

The figures below come from the command bench `flow` in the clean-clone CI run on commit d08a4ea,
after `make flow` there; the same figures came from a run of the flow alone on 2 cores. The bench reads build/flow/results/ihp-sg13g2/kaus2d_seq/base/6_final.odb and
6_final.spef and times one Liberty corner per session, with the derate and the flow's extracted
parasitics. Recovery is timed inside the bound on en and so is part of the setup figure.

| figure | slow | fast |
|---|---|---|
| setup slack (ns) | 18.349 | 18.928 |
| hold slack (ns) | 0.411 | 0.112 |
| slack of the en bound (ns) | 19.134 | 19.591 |

The layout itself is summarised in the next table.

| figure | value |
|---|---|
| standard cells | 24 (cell area 354 um2, 3.5 % of the core) |
| fill cells | 2506 |
| wire length, vias | 520 um, 90 |
| detailed-route DRC violations | 0 |
| antenna violations (check_antennas on 6_final.odb) | 0 |

The worst setup path is the sen output at the slow corner, through the delay cell that the flow
inserted for hold. The worst hold path runs from the release flop to the pre output at the fast
corner. The flow inserted two delay cells for hold, on the sen and ready outputs, and none between
the flops, whose paths are all half a period long. The flow's own final report, with both corners
in one session, gives 18.349 ns for setup and 0.109 ns for hold. Both corners use the
single extraction of the flow's OpenRCX rules, so the wire parasitics do not vary between them.

## 8. Netlist in the whole-circuit testbenches

The whole-circuit testbenches simulate the routed netlist as the transistor netlists of the PDK's
cells. `make flow` reads the flow's 6_final.v into Yosys with the Liberty cells as black boxes and
rtl/netlist_spice.py writes build/flow/kaus2d_seq.spice, with each cell's pins in the order of the
PDK's sg13g2_stdcell.spice. spice/kaus2d.spice includes that file. The routed netlist contains the
following cells.

| cell | count |
|---|---|
| sg13g2_dfrbpq_1 | 3 |
| sg13g2_buf_1 | 6 |
| sg13g2_buf_4 | 6 |
| sg13g2_dlygate4sd3_1 | 2 |
| sg13g2_inv_1 | 5 |
| sg13g2_and2_1 | 1 |
| sg13g2_tiehi | 1 |

Every cell of the netlist has a transistor netlist in the PDK, so none is left out of the SPICE.
The fill cells are physical only and are not written to 6_final.v by the flow, and the platform
needs no tap cells. One sg13g2_inv_1 (clkload0) is a dummy load of the clock tree with its output
open, and the SPICE gives that output a node of its own. A cell with no transistor netlist and no
signal pins would be written as a comment line, and one with signal pins stops the conversion.

The wake bench (benches/wake.sp) runs the whole circuit with this netlist twice from power-down,
with EN 5 ns after a CLK fall (the longest wait) and 5 ns before one (the shortest bias time before
release). It prints the worse wake time (wake.t_wake_us, from EN to the first read from which every
held value stays within 0.1 % of the last) and the worse error of the first hold with READY high
against the last hold (wake.ready_first_err_pct). The table below gives both runs at each corner
in the clean-clone CI run on commit d08a4ea, with every analog leaf and every kit cell extracted.

| corner | wake time, EN after the fall (us) | wake time, EN before the fall (us) | first READY hold error, after / before (%) |
|---|---|---|---|
| tt | 2.4561 | 1.4661 | 0.00034 / 0.00061 |
| ss_cold | 2.4566 | 1.4666 | 0.00047 / 0.00058 |
| ff_hot | 2.4571 | 1.4671 | 0.00068 / 0.00043 |

The first read comes 12-13 ns later than the RTL timing gives, which is the delay from the CLK fall
through the level shifter and clock generator to the ph2 rise.

`make rtl` still writes the Yosys-mapped netlist (build/rtl/kaus2d_seq.spice) for quick checks.
The self-checking testbench and the reset test (rtl/tb/run_logic.sh) run on the RTL in Icarus.
