# kaus2d_seq — wake-up sequencer

## 1. Function

kaus2d_seq brings the sample-and-hold out of power-down. While EN is low every flop is cleared, the
bias is powered down, the CMFB capacitors are held at their preset charge and the sampling switches
are open. When EN rises, PD falls at once so that the bias starts, and EN is synchronised to CLK by
two flops. A third flop (the release flop) then releases the CMFB preset and enables the sampling
switches on the next CLK rise, and READY rises at the CLK fall after that. Every hold that begins
with READY high is valid. The block is written in SystemVerilog (rtl/kaus2d_seq.sv), runs on DVDD
with sg13g2_stdcell cells and is clocked by CLK at 1 MHz.

The sequencer counts CLK periods and does not sense the bias, so EN must stay low until AVDD and
DVDD are both in range.

## 2. Pins

The block has the following pins. The SPICE subcircuit appends VDD and VSS to them, in this order.

| pin | direction | function |
|---|---|---|
| clk | in | CLK, 1 MHz, 50 % duty cycle |
| en | in | enable, asynchronous to clk, low for power-down |
| clka | out | analog clock, clk gated by the release flop |
| pd | out | bias power-down, the inverse of en |
| pre | out | CMFB preset, high until release |
| sen | out | sampling enable, high from release |
| ready | out | output valid, high from the clk fall after release |

## 3. States

The outputs in each state are listed below. WAIT_CYCLES (default 0) adds clk periods to SYNC.

| state | entered on | pd | pre | sen | clka | ready |
|---|---|---|---|---|---|---|
| OFF | en low (asynchronous clear) | 1 | 1 | 0 | 0 | 0 |
| SYNC | en high | 0 | 1 | 0 | 0 | 0 |
| RUN | third clk rise with en high | 0 | 0 | 1 | clk | 0 |
| RUN, ready | next clk fall | 0 | 0 | 1 | clk | 1 |

## 4. Timing

The timing below follows from the RTL, with WAIT_CYCLES = 0 and CLK at 1 MHz.

| event | delay |
|---|---|
| en rise to release (sen rise, pre fall, first clka pulse) | third clk rise with en high, 2.0-3.0 us |
| release to ready rise | half a period, 0.5 us |
| en fall to the OFF outputs | asynchronous, no clock edge needed |

When en rises within the setup window of a clk rise, the first synchroniser flop can take it one
edge later, so release may come one period later than the table gives. The release can never come
earlier than two whole periods after en rose. Note that clka rises with the release flop's output,
just after the clk rise, so the first analog clock pulse is shorter than a half period by one
clock-to-output delay.

## 5. Implementation flow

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
two-flop synchroniser while the later flops still hold 0 on their D pins, so its paths get a bound
instead of recovery and removal checks. The output budgets of the registered outputs count from the
mean clock arrival at the flops.

## 6. Flow results

The figures below come from `NUM_CORES=1 make flow` on this machine, which took 40 to 53 s in four
runs, and from the command bench `flow` run by `signoff sim signoff/kaus2d.toml flow --out
build/h-flow -j 1`. The bench reads build/flow/results/ihp-sg13g2/kaus2d_seq/base/6_final.odb and
6_final.spef and times one Liberty corner per session, with the derate and the flow's extracted
parasitics. Recovery is timed inside the bound on en and so is part of the setup figure.

| figure | slow | fast |
|---|---|---|
| setup slack (ns) | 18.364 | 18.933 |
| hold slack (ns) | 0.376 | 0.098 |
| slack of the en bound (ns) | 19.094 | 19.572 |

The layout itself is summarised in the next table.

| figure | value |
|---|---|
| standard cells | 26 (cell area 425 um2, 4.5 % of the core) |
| fill cells | 2488 |
| wire length, vias | 612 um, 105 |
| detailed-route DRC violations | 0 |
| antenna violations (check_antennas on 6_final.odb) | 0 |

The worst setup path is the ready output, launched on the clk fall. The worst hold path runs from
the release flop to the sen output at the fast corner. The flow inserted three delay cells for hold
(sync1 to sync2, sync2 to the release flop, and the ready output). The flow's own final report, with
both corners in one session, gives 18.364 ns for setup and 0.095 ns for hold. Both corners use the
single extraction of the flow's OpenRCX rules, so the wire parasitics do not vary between them.

## 7. Netlist in the whole-circuit testbenches

The whole-circuit testbenches simulate the routed netlist as the transistor netlists of the PDK's
cells. `make flow` reads the flow's 6_final.v into Yosys with the Liberty cells as black boxes and
rtl/netlist_spice.py writes build/flow/kaus2d_seq.spice, with each cell's pins in the order of the
PDK's sg13g2_stdcell.spice. spice/kaus2d.spice includes that file. The routed netlist contains the
following cells.

| cell | count |
|---|---|
| sg13g2_dfrbpq_1 | 4 |
| sg13g2_buf_1 | 7 |
| sg13g2_buf_4 | 6 |
| sg13g2_dlygate4sd3_1 | 3 |
| sg13g2_inv_1 | 3 |
| sg13g2_and2_1 | 1 |
| sg13g2_or2_1 | 1 |
| sg13g2_tiehi | 1 |

Every cell of the netlist has a transistor netlist in the PDK, so none is left out of the SPICE.
The fill cells are physical only and are not written to 6_final.v by the flow, and the platform
needs no tap cells. One sg13g2_buf_1 (clkload0) is a dummy load of the clock tree with its output
open, and the SPICE gives that output a node of its own. A cell with no transistor netlist and no
signal pins would be written as a comment line, and one with signal pins stops the conversion.

With this netlist, `signoff sim signoff/kaus2d.toml func --corner tt --out build/h-flow -j 1` gave a
held-output error of 0.0163 %FS, and the same run of the wake bench gave a wake-up time of 3.954 us
(OTA and CMFB extracted, the other analog blocks as schematics).

`make rtl` still writes the Yosys-mapped netlist (build/rtl/kaus2d_seq.spice) for quick checks.
The self-checking testbench and the reset test (rtl/tb/run_logic.sh) run on the RTL in Icarus.
