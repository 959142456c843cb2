# Switches, level shifter and clock generator

## 1. Function

The switch network samples VIN and VINN onto C_Ip and C_In at their bottom plates and shorts the
input capacitors in hold. The level shifters bring the sequencer's DVDD controls to AVDD, and the clock generator
makes the three non-overlapping phases from CLKH. The cells are kaus2d_tg (xschem/kaus2d_tg.sch),
kaus2d_lsup (xschem/kaus2d_lsup.sch) and kaus2d_clkgen (xschem/kaus2d_clkgen.sch), and the network
above them is kaus2d_swnet (spice/kaus2d_swnet.spice). Their schematics carry junction areas from the
models and estimated wire loads.

## 2. Sizes

kaus2d_tg, the unit switch: hv NMOS w=2u, hv PMOS w=10u, both L=0.45u (the hv minimum: least
R_on x C). The 1:5 ratio flattens R_on over 0.7-2.3 V: at AVDD 3.0 V the NMOS carries the low half
and is off above about 2 V (body effect), and the hv PMOS is weak, most of all at ss -40 C. One unit
is 0.8-1.6 kohm over the range (ss -40 C, tt, ff 125 C; scratch DC sweep).

kaus2d_swnet holds each switch as separate kaus2d_tg units, so each unit draws its own mismatch.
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
- Parasitics (cparasitic, estimated): MIM bottom plate about 7 fF each (Metal5 plate of 666 um2 at
  about 0.01 fF/um2, plus fringe), top plate lead about 1 fF, and wire about 0.04 fF/um. That gives
  x 10 fF, g 6 fF, outputs 12 fF, and VIN and VINN 3 fF each.
- Gate load on the clocks (swnet only): PH1/PH1B 26 units, PH1E/PH1EB 2, PH2/PH2B 4.

kaus2d_lsup: cross-coupled hv PMOS w=0.5u l=1u, hv NMOS pull-downs w=6u l=0.45u. The NMOS is 27x the
PMOS in W/L, against a least ratio of 6. At ss -40 C with 1.08 V of gate drive, the NMOS carries about
200 uA, against about 37 uA in the PMOS at Vsg = 3.6 V (scratch DC run). The output inverters
(N 2u / P 5u) are each driven by one internal node, so n1 and n2 see equal loads. OUT = not n1 (= IN)
and OUTB = not n2. The cell draws no static current. Wire loads are 2 fF inside and 5 fF on each output.

kaus2d_clkgen (L=0.45u logic unless noted):
- CLKH and SEN inverters (1u/2.5u).
- NOR3 latch NA/NB: N 1u in parallel, P 3u in series. Its third input, senb, forces every phase
  low while SEN is low.
- ph1 side: a -> en (inverter). From en, ph1e is e = not en. ph1 is p1 = NAND(en, edn), where edn
  is en delayed by two inverters D1/D2 (0.5u/1.25u, L=2.5u). So ph1 rises with ph1e (one gate after
  en in both chains) and falls t_e later.
- Outputs: each complement is one stage from z (PHxB = not z), each true phase two stages
  (PHx = not not z).
- Drivers, sized to the gate load: PH1B 4u/10u (about 0.6 pF), PH1 2u/5u (about 0.15 pF),
  PH2B 2u/5u (about 0.3 pF), PH2 1u/2.5u, PH1EB 1u/2.5u, PH1E 0.5u/1.25u.
- Feedback: PH1 -> F1/F2 -> NB and PH2 -> G1/G2 -> NA, two inverters 0.5u/1.25u with L=3.5u. They
  set the non-overlap gaps (>= 3 ns at the fastest case).
- The ph2 side has the same gate depth as the ph1 side.
- Clock-line wire loads: 20 fF on PH1/PH1B, 15 fF on PH2/PH2B, 10 fF on PH1E/PH1EB.

## 3. Benches

Two block benches cover these cells.

- tg_ron.sp: 12 kaus2d_tg units in parallel, as S1p and S1n are built, gates on. AVDD is held at 3.0 V (the
  least gate drive) at every corner. It applies 1 mV across the switch and sweeps the input over
  0.7-2.3 V, and prints ron_max_ohm, ron_min_ohm and ron_var_ohm. ron_max_vdd_ohm is the maximum
  at the corner's own vdd. Run time: a few seconds.
- clk.sp: CLK is a DVDD PWL (1 MHz, 50%, 2 ns edges) through 100 ohm. INB comes from a kit
  sg13g2_inv_1 on DVDD. The chain is kaus2d_lsup, then kaus2d_clkgen, then kaus2d_swnet (2 pF
  cap_cmim on each output, bench-only 1 Gohm DC paths on g and the outputs), plus 8 kaus2d_tg units
  on PH1/PH1B and 8 on PH2/PH2B for the CMFB's switch gates, a heavier load than the CMFB's own.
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

The CMFB switch load in clk.sp is a stand-in of 8 units a phase, heavier than the CMFB's own, so the
figures above are slower than the circuit's. The power-down figure here covers the clock blocks
alone, and the whole circuit's power-down current is the power bench's.
