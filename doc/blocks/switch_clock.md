# Switches, level shifter and clock generator

## 1. Function

The switch network samples VIN and VINN onto C_Ip and C_In at their bottom plates and shorts the
input capacitors in hold. The level shifters bring the sequencer's DVDD controls to AVDD, and the clock generator
makes the three non-overlapping phases from CLKH. The cells are the network kaus2d_swnet
(xschem/kaus2d_swnet.sch, section 7), kaus2d_lsup (xschem/kaus2d_lsup.sch) and kaus2d_clkgen
(xschem/kaus2d_clkgen.sch, section 6), each drawn and simulated as its extraction. The wires between
them carry estimated loads in spice/kaus2d_core.spice.

## 2. Sizes

The unit switch is a transmission gate of hv NMOS w=2u, hv PMOS w=10u, both L=0.45u (the hv minimum: least
R_on x C). The 1:5 ratio flattens R_on over 0.7-2.3 V: at AVDD 3.0 V the NMOS carries the low half
and is off above about 2 V (body effect), and the hv PMOS is weak, most of all at ss -40 C. One unit
is 0.8-1.6 kohm over the range (ss -40 C, tt, ff 125 C; scratch DC sweep).

kaus2d_swnet holds each switch as separate units of that transmission gate, so each unit draws
its own mismatch.
- S1p (ph1, VIN to xp): 12 units, for the tracking row (R_on <= 300 ohm, variation <= 100 ohm).
- S1n (ph1, VINN to xn): 12 units, the same bank as S1p and for the same reasons, because VINN
  moves in differential use and its tracking must match VIN's for the lag to cancel in the
  difference. Its injection lands on x after g floats. For single-ended use VINN is tied to VCM,
  and the bank then kicks VCM at each ph1 edge (section 4).
- S2 (ph1e, gp and gn to VCM): 1 unit each (about 1.3 kohm, tau about 3 ns against a 490 ns
  sample). It is the smallest switch because only its injection reaches the held output.
- S3 (ph1, OUTP-OUTN short): 2 units (about 0.65 kohm near VCM).
- S4 (ph2, xp-xn short): 4 units (<= 0.4 kohm over 1.1-1.9 V). Its pole with C_I/2 sits above 1 GHz,
  far above the OTA's GBW.
- Capacitors: four 1 pF cap_cmim (w=l=25.8u). C_I has its bottom plate (c1) on x and its top plate
  on g. C_F has its top plate on g and its bottom plate on the output.
- Parasitics: extracted from the drawn network (section 7). The wires from the network to its
  neighbours are estimated in kaus2d_core (2 fF on each g, 4 fF on each output, 2 fF on VIN and VINN).
- Gate load on the clocks (swnet only): PH1/PH1B 26 units, PH1E/PH1EB 2, PH2/PH2B 4.

kaus2d_lsup: cross-coupled hv PMOS w=0.5u l=1u, hv NMOS pull-downs w=6u l=0.45u. The NMOS is 27x the
PMOS in W/L, against a least ratio of 6. At ss -40 C with 1.08 V of gate drive, the NMOS carries about
200 uA, against about 37 uA in the PMOS at Vsg = 3.6 V (scratch DC run). The output inverters
(N 2u / P 5u) are each driven by one internal node, so n1 and n2 see equal loads. OUT = not n1 (= IN)
and OUTB = not n2. The cell draws no static current. Its schematic carries no wire loads (section 6).

kaus2d_clkgen (L=0.45u logic unless noted):
- CLKH and SEN inverters (1u/2.5u).
- NOR3 latch NA/NB: N 1u in parallel, P 3u in series. Its third input, senb, forces every phase
  low while SEN is low.
- ph1 side: a -> en (inverter). From en, ph1e is e = not en. ph1 is p1 = NAND(en, edn), where edn
  is en delayed by two inverters D1/D2 (0.5u/1.25u, L=2.35u). So ph1 rises with ph1e (one gate after
  en in both chains) and falls t_e later.
- Outputs: each complement is one stage from z (PHxB = not z), each true phase two stages
  (PHx = not not z).
- Drivers, sized to the gate load: PH1B 4u/10u (about 0.6 pF), PH1 2u/5u (about 0.15 pF),
  PH2B 2u/5u (about 0.3 pF), PH2 1u/2.5u, PH1EB 1u/2.5u, PH1E 0.5u/1.25u.
- Feedback: PH1 -> F1/F2 -> NB and PH2 -> G1/G2 -> NA, two inverters 0.5u/1.25u with L=3.5u. They
  set the non-overlap gaps (>= 3 ns at the fastest case).
- The ph2 side has the same gate depth as the ph1 side.
- The schematic carries no wire loads. The phase lines' estimates stand in kaus2d_core (section 6).

## 3. Benches

Two block benches cover these cells.

- tg_ron.sp: the switch network itself, with PH1 and PH2 high and S2 off, so that a DC current
  runs from VIN through S1p, xp, S4, xn and S1n to VINN, 10 mV in all. AVDD is held at 3.0 V (the
  least gate drive) at every corner. The input sweeps 0.7-2.3 V, and each bank's R_on is its drop
  over the current, read at the labelled nets xp and xn: ron_max_ohm, ron_min_ohm and ron_var_ohm for
  S1p, the same with ron_s1n_ for S1n, and ron_s1_max_ohm, the worse of the two. ron_max_vdd_ohm is
  S1p's maximum at the corner's own vdd. Run time: a few seconds.
- clk.sp: CLK is a DVDD PWL (1 MHz, 50%, 2 ns edges) through 100 ohm. INB comes from a kit
  sg13g2_inv_1 on DVDD. The chain is kaus2d_lsup, then kaus2d_clkgen, then kaus2d_swnet (2 pF
  cap_cmim on each output, bench-only 1 Gohm DC paths on g and the outputs) and kaus2d_cmfb. The
  CMFB is released (PRE low), VCMREF comes from a 0.9 V source and CMC has 1 Gohm to it. CLKH and the
  phase lines carry the wire estimates of kaus2d_core.
  - SEN rises just after the first CLK rise. SEN falls just after the last (fifth) rise, and CLK
    then stays low.
  - Timing is measured at AVDD/2 in the third period.
  - iavdd_clk_ua is the average AVDD current of lsup + clkgen over 1.5-4.5 us. The swnet's AVDD pin,
    which feeds PMOS bodies only, has its own source.
  - iavdd_off_na is that current over 6.5-7.5 us, with SEN low and CLK stopped.
  - Run time: 25-30 s at tt.

## 4. Figures

The figures below are from the schematics, run by `signoff sim`. The on-resistance of S1p at
AVDD = 3.0 V is held to at most 300 ohm and a variation of at most 100 ohm.

| corner | ron_max_ohm | ron_min_ohm | ron_var_ohm | ron_max_vdd_ohm |
|---|---|---|---|---|
| tt (27 C) | 115.5 | 71.7 | 43.8 | 98.4 |
| ss_cold (ss, -40 C) | 104.8 | 66.1 | 38.7 | 104.8 |
| ff_hot (ff, 125 C) | 135.3 | 73.7 | 61.5 | 106.9 |
| crossing ss, 125 C | 186.0 | 99.1 | 86.9 | 186.0 |

The hardest case is hot, not ss_cold: the PMOS loses mobility at 125 C.

The clock timing is held to a t_e of 1-3 ns, gaps t_12 and t_21 of at least 2 ns, a hold of at least
480 ns and a clock and shifter current of at most 50 uA. The table gives the clk bench's figures.

| case | hold_ns | t_e_ns | t_12_ns | t_21_ns | t_e_rise_ns | lsup_skew_ns | iavdd_clk_ua | iavdd_off_na |
|---|---|---|---|---|---|---|---|---|
| tt (3.3 V, 1.2 V, 27 C) | 492.83 | 2.01 | 4.35 | 4.35 | 0.26 | -0.79 | 4.32 | 0.02 |
| ss_cold (3.0 V, 1.08 V, -40 C) | 492.96 | 1.81 | 4.19 | 4.18 | 0.27 | -0.99 | 3.67 | -0.01 |
| ff_hot (3.6 V, 1.32 V, 125 C) | 491.70 | 2.40 | 4.96 | 4.98 | 0.27 | -0.94 | 5.17 | 7.63 |
| R6 crossing: ss, -40 C, AVDD 3.6 V, DVDD 1.08 V | 494.10 | 1.56 | 3.48 | 3.47 | 0.24 | -0.86 | 4.60 | -0.01 |
| fastest: ff, -40 C, 3.6 V, 1.32 V | 495.10 | 1.37 | 3.07 | 3.07 | 0.19 | -0.48 | 4.91 | 0.07 |

The table is from before the VINN pin. Its 12-unit S1n bank raises the gate load of PH1 and PH1B
from 18 to 26 units, and at tt the clk bench then reads a hold of 492.77 ns, t_e 2.06 ns, t_12
4.36 ns, t_21 4.35 ns and iavdd_clk_ua 4.64 uA (`signoff sim` on commit 0c0f84a, against 492.83,
2.01, 4.35, 4.35 ns and 4.32 uA on commit 822fc66). The other corners were not rerun.

How to read the table:
- The two crossings are ss_cold with `--at vdd=3.6` and ff_hot with `--at temp=-40`.
- t_e_rise_ns is ph1 rise minus ph1e rise ("rises with").
- lsup_skew_ns is CLK low time minus CLKH low time, so a negative value means the shifter lengthens
  the hold.
- The complements cross AVDD/2 within 0.08 ns of their phases (skew1_ns, skew2_ns, all five cases).
- In the stopped state PH1 and PH2 stay below 1 uV.
- In a scratch rerun of the ff_hot deck, PH1B had 10-90% edges of 0.53 ns (rise) and 0.47 ns (fall),
  and PH1 fell in 0.38 ns.
- The shifter flips at the R6 crossing with a 1.27 ns delay.
- The fastest case for the delays is cold, not ff_hot: hot slows the gates more than the ff process
  speeds them up.

With VINN tied to VCM for single-ended use, the 12 units of S1n return xn to VCM at each ph1
rise, and the VCM pin takes that charge through its 100 ohm source. Two scratch runs at tt read
the VCM pin for it, each a copy of the offset bench's core and controls with VIN alternating
between 0.7 and 2.3 V, a 0.5 ns maximum step and the OTA and CMFB extracted. One ran on the tree
of commit bc0dfcb, and the other on the 4-unit S1n of commit 822fc66. The table gives the worst of
six sample phases. The budget is 0.01 %FS (0.16 mV) left on VCM when ph1e falls.

| S1n | peak at the ph1 rise | 50 ns later | from 100 ns on | 10 ns before ph1e falls |
|---|---|---|---|---|
| 4 units (822fc66) | 45.2 mV | 0.050 mV | 0.014 mV | under 0.01 uV |
| 12 units | 66.2 mV | 0.053 mV | 0.015 mV | under 0.01 uV |

The worst settling figures come from the first sample phase after release. The peak is about
1.5 times larger with 12 units, and in both cases the kick has settled within the first 100 ns of
a 490 ns sample phase.

## 5. Open points

The figures of section 4 were taken with a stand-in CMFB load of 8 kaus2d_tg units a phase, heavier
than the CMFB's own. Section 6 gives them with the CMFB itself. The power-down figure here covers the clock blocks
alone, and the whole circuit's power-down current is the power bench's.

## 6. Drawn level shifter and clock generator

Both cells are drawn by layout/kaus2d_lsup.py and layout/kaus2d_clkgen.py as two rows of the kit's
PCells, each device with one gate as in the schematic. The NMOS row stands on a ptap strip (VSS) and
the PMOS row under an ntap strip (AVDD), in one NWell. Each row taps into its own channel of Metal2
tracks between the rows, so no Metal1 of one row meets the other, and a net found in both channels
has one Metal3 riser. The ports are Metal2 pins at the cell edges.

In the clock generator the NOR latch and the CLKH and SEN inverters sit in the centre. The ph1 side
lies to the left, with the early-phase chain (E3, P3, the NAND, D2, D1, E1, A1) kept together, then
the F1/F2 feedback pair and the four ph1 drivers at the left edge, by their pins. The ph2 side mirrors
it on the right. Each feedback pair is placed beside the driver that it senses, so PH1 and PH2 stay
short and the long return runs on f1 and f2, where it only widens the non-overlap gaps. In the level
shifter the pull-downs and the cross-coupled loads are on the input side and the output inverters by
OUT and OUTB.

The drawn cells are listed below. Both are DRC clean (kit deck), LVS matched and clean in
layout/rules.py.

| cell | size | devices | pins, left edge | pins, right edge |
|---|---|---|---|---|
| kaus2d_lsup | 11.0 x 21.2 um (234 um2) | 8 | IN, INB, AVDD, VSS | OUT, OUTB |
| kaus2d_clkgen | 65.2 x 29.3 um (1910 um2) | 58 | PH1E, PH1EB, PH1B, PH1, CLKH, SEN, AVDD, VSS | PH2, PH2B |

The schematics carry no wire loads. The wires between blocks are estimated once, in
spice/kaus2d_core.spice, and clk.sp carries the same values. Each phase bus is taken as Metal2 beside
its complement at about 0.1 fF/um, over its length in the core's floorplan. Each used shifter output
gets 5 fF (about 120 um of a lone line), and CLKHB and SENHB get none. These estimates replace the
15 fF of the core and the 10-20 fF of the generator's schematic, which had loaded each phase twice.

| net | length | estimate |
|---|---|---|
| PH1, PH1B | about 200 um, from the generator to the network's pins, then to the CMFB | 20 fF |
| PH2, PH2B | about 150 um, to the network and the CMFB | 15 fF |
| PH1E, PH1EB | about 100 um, to the network | 10 fF |
| CLKH, SENH, PDH, PDHB, PREH, PREHB | about 120 um | 5 fF |

D1 and D2 are now L=2.15u (doc/design-notes.md, section 4, item 16), after the first
`make crossings` with every leaf drawn read t_e 3.08 ns at ff, 125 C, 3.0 V with L=2.35u. The
configuration signoff/kaus2d_clk.toml, run on the design with L=2.15u, reads t_e 1.92, 1.74 and 2.29 ns at
tt, ss_cold and ff_hot, 2.71 ns at ff, 125 C, 3.0 V and 1.30 ns at ff, -40 C, 3.6 V, both of which
are corners of its limits file, hold 487.5 ns at the least and both gaps 4.19 ns at the least. The
two tables below were taken before that change, with L=2.35u.

The table below gives the clk bench with the shifter, the generator and the CMFB extracted, and the
switch network either extracted from its GDS (`signoff run signoff/kaus2d_clk.toml -j 2`) or as its
schematic (the same run with `layout = ""` for kaus2d_swnet), both on the working tree after commit
e26a457. The crossing is `signoff sim` of the crossings
configuration at x_r6 with these layout keys, and the fastest case is ff_hot with `--at temp=-40`.

| case | switch network | hold_ns | t_e_ns | t_12_ns | t_21_ns | t_e_rise_ns | lsup_skew_ns | iavdd_clk_ua |
|---|---|---|---|---|---|---|---|---|
| tt | extracted | 490.52 | 2.02 | 6.10 | 6.39 | 0.06 | -0.83 | 5.33 |
| ss_cold | extracted | 490.63 | 1.80 | 5.96 | 6.28 | 0.06 | -1.02 | 4.58 |
| ff_hot | extracted | 489.20 | 2.45 | 6.88 | 7.18 | 0.07 | -0.96 | 6.31 |
| R6 crossing: ss, -40 C, AVDD 3.6 V, DVDD 1.08 V | extracted | 492.16 | 1.52 | 4.95 | 5.20 | 0.05 | -0.87 | 5.77 |
| fastest: ff, -40 C, 3.6 V, 1.32 V | extracted | 493.57 | 1.35 | 4.23 | 4.43 | 0.05 | -0.49 | 6.01 |
| tt | schematic | 490.68 | 2.20 | 5.98 | 6.20 | 0.15 | -0.83 | 4.91 |
| ss_cold | schematic | 490.81 | 2.00 | 5.82 | 6.05 | 0.16 | -1.02 | 4.18 |
| ff_hot | schematic | 489.35 | 2.63 | 6.77 | 6.98 | 0.17 | -0.96 | 5.86 |
| R6 crossing | schematic | 492.31 | 1.71 | 4.83 | 5.01 | 0.14 | -0.87 | 5.27 |
| fastest | schematic | 493.69 | 1.48 | 4.15 | 4.30 | 0.12 | -0.49 | 5.55 |

The next table sets the drawn figures of the three corners (switch network extracted) against the
schematic figures of the datasheet's results table (CI run on d6e83f0, with the stand-in CMFB load).

| row | limit | schematic, least to greatest | drawn, least to greatest |
|---|---|---|---|
| hold_ns | at least 480 | 491.63 to 492.90 | 489.20 to 490.63 |
| t_e_ns | 1 to 3 | 1.86 to 2.45 | 1.80 to 2.45 |
| t_12_ns | at least 2 | 4.20 to 4.98 | 5.96 to 6.88 |
| t_21_ns | at least 2 | 4.18 to 4.98 | 6.28 to 7.18 |

The drawn wiring widens both gaps by 1.7-2.2 ns, and the hold loses 2.2-2.4 ns to it. The shifter's skew (lsup_skew_ns) stays within 0.04 ns of the schematic's at each
corner. The extracted switch network loads PH1E more than its schematic, so t_e falls by 0.13-0.20 ns
with it. D1 and D2 were lengthened from L=2.2u to 2.35u for that load, after they had been shortened
from 2.5u for the wiring of the delay chain (doc/design-notes.md, section 4). A schematic run of the
generator (`--schematic`) therefore reads t_e 1.67 to 2.21 ns at the three corners, 0.33-0.42 ns below
the drawn cell.

## 7. Drawn switch network

kaus2d_swnet is drawn by layout/kaus2d_swnet.py from the kit's PCells. Its schematic,
xschem/kaus2d_swnet.sch, holds the same devices as vector instances (each transmission gate an hv
NMOS 2u and an hv PMOS 10u, L=0.45u, one gate each) and the four MIMs, with the ports of the former
SPICE subcircuit in the same order. The P half is drawn above the P/N axis and the N half is its
mirror image below it.

- On the axis, one substrate tie carries a strip of transmission gates for each half: two S4 units
  under C_I, the S2 unit under the g strap and one S3 unit under C_F. xp and xn, and OUTP and OUTN,
  cross the axis on Metal3 to the S4 and S3 units of the other half.
- Each half has a capacitor row of four 25.8 um squares 3 um apart: an end dummy, C_I, C_F and an
  end dummy. The top plates of C_I and C_F are joined by a TopMetal1 strap across the gap between
  them, which comes down to S2 and to the INN or INP pin beside the row. The g wire is the same on
  both halves. The end dummies have both plates on VSS, so C_I and C_F each see a MIM on both sides.
- The S1 bank (12 units) stands in a strip of its own beyond the row, under C_I, and takes xp or xn
  from the far margin of the C_I bottom plate.
- Neighbouring columns face each other with the same net, which keeps the coupling across an open
  switch to that within each device. The phase tracks are 1 um apart (section 4 of
  doc/design-notes.md).
- A field of Metal3 risers at the left edge joins the phase tracks, the ties and VCM of the four
  strips. The pins are at the left edge (phases, VCM, VIN and VINN on Metal2, AVDD and VSS on
  Metal1), on the g stacks (INN and INP on TopMetal1) and on the C_F bottom plates (OUTP and OUTN on
  Metal5). xp and xn carry labels on Metal3 in the top cell, which are not ports.

The cell is 131.5 x 145.9 um (19194 um2). It is DRC clean with the kit deck, LVS matched and clean
in layout/rules.py. `signoff run signoff/kaus2d_swnet.toml` ends SIGNOFF PASS.

signoff extracts capacitance only (no wire resistance), and the extracted devices carry
pre_layout=0, under which the kit's hv models drop their own estimate of overlap and fringe
capacitance. signoff names the nets of the extracted netlist after the schematic through the LVS
match, so v(x<inst>.xp) can be probed whether or not the net is labelled. The labels keep xp and xn
named where no match is made (Magic's own netlist names them label0x and label1x, and a net without
a label gets a generated name), and they do not add ports. The table gives the extracted capacitance
of each net, summed over all its neighbours, against the estimates of the former SPICE network.

| net | extracted | former estimate |
|---|---|---|
| xp, xn | 42.7, 42.1 fF (12.6 fF of it to VIN or VINN across the open S1) | 10 fF |
| INN, INP (g) | 13.9, 14.0 fF (2.0 fF to x and 2.0 fF to the output, in parallel with C_I and C_F) | 6 fF |
| OUTP, OUTN | 17.5, 17.4 fF | 12 fF |
| VIN, VINN | 21.7, 21.7 fF | 3 fF |
| PH1, PH1B | 59.0, 63.7 fF | none |
| PH1E, PH1EB | 19.3, 24.1 fF | none |
| PH2, PH2B | 12.7, 22.1 fF | none |

The wires from the network to its neighbours are estimated in spice/kaus2d_core.spice: 2 fF on each
g (to the OTA's input gates), 4 fF on each output (to the OTA, the CMFB and the pins) and 2 fF on VIN
and VINN.

The on-resistance of the drawn banks follows. It is from the extracted network
(`signoff run signoff/kaus2d_swnet.toml` on the working tree after commit f12e0ab), S1p and S1n
read at the labelled x nets.

| corner | S1p max | S1p min | S1p variation | S1n max | S1n variation | S1p max at the corner's vdd |
|---|---|---|---|---|---|---|
| tt | 115.4 | 71.8 | 43.6 | 115.4 | 43.2 | 98.4 |
| ss_cold | 104.8 | 66.1 | 38.7 | 104.8 | 38.9 | 104.8 |
| ff_hot | 135.2 | 73.8 | 61.4 | 135.2 | 60.9 | 106.9 |

These agree with section 4 within 0.2 ohm: the extraction adds no wire resistance, and S1p and S1n
are the devices of the former units.

The whole circuit was run with the drawn network at tt (`signoff sim signoff/kaus2d.toml BENCH
--corner tt`, on the working tree after commit f12e0ab, OTA, CMFB, bias and network extracted). The
model bench was also run at ff_hot. The table sets the figures against the CI run on d6e83f0 of the
datasheet's results table (its tt figure where the table gives one, else its range over the three
corners), and the model bench at tt against a copy of the same tree with the former SPICE network.

| figure | drawn network | CI run on d6e83f0 | SPICE network, same tree, tt |
|---|---|---|---|
| func.err_pct | 0.0144 %FS (tt) | 0.0159 %FS (tt) | not run |
| func_diff.err_pct | 0.0169 %FS (tt) | 0.0167 to 0.0473 %FS | not run |
| func_diff.cm_step_pct | 0.0017 %FS (tt) | 0.0027 to 0.0043 %FS | not run |
| model.gain_err_pct | -0.0221 % (tt), -0.0729 % (ff_hot) | -0.0726 to -0.0195 %, -0.0726 % at ff_hot | -0.0220 % |
| model.gain_err_diff_pp | -0.0018 pp (tt), -0.0055 pp (ff_hot) | 0.0042 to 0.0058 pp, 0.0058 pp at ff_hot | 0.0042 pp |
| model.offset_diff_mv | +0.0267 mV (tt), +0.0366 mV (ff_hot) | -0.0029 mV (tt), -0.0080 mV (ff_hot) | -0.0004 mV |

The held-output errors move by less than 0.002 %FS. The model's offset row misses its band of
-0.020 to +0.002 mV at both corners. The extracted devices drop the kit's pre-layout overlap estimate, so the
S2 injection that the model then measured falls from 3.81 to 1.51 fC and its P/N difference from 0.043 to
0.006 fC, while the core's own offset moves only from -0.042 to -0.033 mV (doc/design-notes.md,
section 4). The model's gain error still follows the core's, and the planted summing-node slip takes
it to -0.141 % at ff_hot.
