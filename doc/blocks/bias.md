# kaus2d_bias — beta-multiplier bias

## 1. Function

kaus2d_bias is a constant-gm beta multiplier (K = 4) that sets the unit current I_U of the OTA and
CMFB, 10 uA at tt. Replica stacks of the OTA's own unit devices turn I_U into the four gate
voltages that the OTA and CMFB use. A start-up circuit injects only while the core is off, and PD
forces every gate to its rail with no path from AVDD left on. The cell is xschem/kaus2d_bias.sch,
drawn in KLayout by layout/kaus2d_bias.py (`make layout`), and every sign-off bench simulates it as
its extracted netlist.

## 2. Ports

The cell has the following ports.

| port | direction | function |
|---|---|---|
| PD, PDB | in, AVDD level | power-down, from the PD level shifter |
| VBP | out | gate of the PMOS unit sources (MPU) |
| VBPC | out | gate of the PMOS cascodes (MPC) |
| VBNC | out | gate of the NMOS cascodes (MNC) |
| VCMREF | out | gate of a cascoded unit sink at I_U, the CMFB's reference |
| AVDD, VSS | supply | 3.0-3.6 V |

## 3. Circuit and sizes

The core is MN1 (one MNU unit, w=2u l=2u, as a diode) against four separate MNU units MN2A-D over
R1, with MP1 and MP2 (MPU units, w=4u l=2u) as a 1:1 mirror. R1 is an rppd of 72 um in all (18.7
kohm, body to VSS), which gives I_U = 10 uA at tt. It is drawn as 8 stripes of 7.89 um with 7 bends
(w=1u l=7.89u b=7). The kit's model takes (b + 1) l plus the bends as its length, 71.99 um, so the
schematic and the extracted netlist carry the PCell's own l and b. The outputs come from replica stacks, each fed I_U by a unit
mirror, as listed below.

| output | stack | what it copies |
|---|---|---|
| VCMREF | MPA into MNCA (MNC replica, gate VBNC) over MNUA (4u/4u, the OTA's sink unit) | the gate of a cascoded unit sink at I_U |
| VBNC | MPV into MNCV (MNC replica diode) over MNX (w=40u l=0.5u ng=4) | MNX sets the MNU drains at V(ND), near threshold |
| VBP | MNUB under MNCB (cascoded as MNUA) sinks I_U from MPUB under MPCB | VBP at the MPCB drain, a low-voltage cascode diode |
| VBPC | MNUE sinks I_U from MPY (w=24u l=1u ng=2) and MPCE (MPC replica diode) | the MPU drains sit at AVDD - Vsg(MPY) |

MNUB and MNUE take their gates from VCMREF, so the VBP stack copies the PMOS-mirrored I_U and the
P and N unit currents agree within 0.3 % at every corner. MNUE has no cascode because VBPC is only
0.69 V at ss_cold. The cell draws 6 I_U.

In power-down, MS2 charges the start-up node SU to AVDD, and SU follows an AVDD ramp through CSU
(200 fF MIM). While SU is high, MS1 injects from NP into NA through MSW, which is open in
power-down. Once NA rises, MS3 discharges SU and holds it at VSS, so the start-up draws no static
current. MPD1-3 pull NP, VBP and VBPC to AVDD and MND1-3 pull NA, VCMREF and VBNC to VSS. CVCM
(1 pF MIM) holds VCMREF against the charge kicks of the CMFB's reference switch.

## 4. Layout

The cell is 58.0 x 66.1 um (3834 um2). It is built from rows of the kit's PCells with straight
wiring on Metal1 to Metal3, and the two MIM capacitors lie over the rows.

![kaus2d_bias](../plots/kaus2d_bias.png)

The rows, from the bottom, are listed below. Each row has its taps on one side and a tie row on the
other, or shares a channel of Metal2 tracks with the row next to it.

| row | devices, left to right | matching |
|---|---|---|
| NMOS core | dummy, MN2A, MN2B, MN1, MN2C, MN2D, dummy (2u/2u) | MN2A-D centred on MN1 (2 2 1 2 2), end dummies |
| NMOS replicas | dummy, MNUA, MNUB, MNUE, dummy (4u/4u); MNCA, MNCB, MNCV (2u/1u); MNX | sinks on VCMREF side by side between dummies, cascodes in the same order |
| NMOS switches | MND1-3, MS3, MS1, MSW | |
| PMOS mirror | dummy, MPA, MP1, MP2, MPV, dummy; MPUB; MPCB, MPCE; MPY | MP1 and MP2 in the centre, their copies on either side, end dummies |
| PMOS switches | MS2, MPD1-3 | |

Substrate ties run below the core row and between the replica and switch rows, so every N+ area
lies within 20 um of a tie (LU.b). One N-well holds both PMOS rows, with its ntap row between
them. Nine Metal3 risers at the left join the tracks of each net, and the ports are labelled on
Metal2 at the left edge. R1 stands to the right of the core row, with its two heads on the NR
track and the substrate tie track. CVCM (1 pF) lies over the replica, switch and mirror rows and CSU
over the PMOS switches. Under them the wiring is on Metal1 and Metal2 only, so their bottom plates
(VSS and AVDD) shield it. Each plate comes out on a tab, left of the capacitor, to a stack of vias on
its net's track.

`signoff run signoff/kaus2d_bias.toml` and `signoff run --release signoff/kaus2d_amp.toml`, both
on commit 938e9b1, find the cell clean in the kit's DRC deck, and LVS matches 33 devices and 8 ports
(the dummies are dropped as shorted). The release run of kaus2d_amp passes, with the OTA phase
margin in hold at 87.74-88.38 deg and every cell of its deck extracted. layout/rules.py finds no
LU.b or wide-metal spacing violation (`make test` runs it). The extracted wiring capacitance is
180 fF in all (`signoff extract signoff/kaus2d_bias.toml`, capacitance only), of which the nets
below carry the amounts listed.

| net | VCMREF | VBP | VBPC | VBNC | NP | NA | SU |
|---|---|---|---|---|---|---|---|
| extracted wiring (fF) | 36.6 | 27.0 | 25.6 | 23.8 | 32.6 | 23.4 | 17.7 |

The estimates of 20 fF on each output line (CW1-CW4) have left the schematic, because the drawn cell
runs extracted. They stood for the lines to the OTA, so the wiring between the blocks is still
only what each cell's own extraction holds.

## 5. Figures

The table below is from benches/bias_op.sp on the extracted bias, run by
`signoff run signoff/kaus2d_bias.toml` on commit 938e9b1 (SIGNOFF PASS). The bench loads the
outputs with the OTA's gates (20 MPU units on VBP, 10 MPC on VBPC, 20 MNC on VBNC and 12 MNU of
4u/4u on VCMREF) and a CMFB reference switch.

| figure | tt (3.3 V, 27 C) | ss_cold (3.0 V, -40 C, wcs) | ff_hot (3.6 V, 125 C, bcs) |
|---|---|---|---|
| VBP (V) | 2.053 | 1.774 | 2.243 |
| VBPC (V) | 1.130 | 0.690 | 1.532 |
| VBNC (V) | 1.693 | 1.824 | 1.572 |
| VCMREF (V) | 1.057 | 1.059 | 1.131 |
| PMOS / NMOS unit current (uA) | 10.10 / 10.11 | 7.36 / 7.37 | 15.78 / 15.97 |
| bias supply current (uA) | 60.6 | 44.1 | 94.9 |
| MPU drain below AVDD (V) | 0.789 | 0.870 | 0.702 |
| MNU drain above VSS (V) | 0.682 | 0.763 | 0.588 |
| power-down current (uA, from a transient) | 0.000001 | 3e-8 | 0.00055 |

The configuration's one row, bias_unit_current, holds the PMOS unit current between 4 and 20 uA.
The lower bound lets each output slew over 0.4 V into 3 pF with 5 I_U within 60 ns, and the upper
one keeps the OTA (20 I_U) within 400 uA and the bias (6 I_U) within 120 uA.

Start-up and the hold loop were run with the bias extracted in the configuration of the whole S/H
(`signoff sim signoff/kaus2d.toml startup` and `loop`, one corner a run, on commit 938e9b1). Their
figures are listed below.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| start-up to 1 % of the final current (us, worst of PD release and ramp) | 0.487 | 0.637 | 0.391 | at most 2 |
| final bias supply current in the startup bench (uA) | 60.6 | 44.1 | 94.9 | |
| OTA differential loop phase margin (deg) | 88.16 | 88.38 | 87.74 | at least 60 |
| CMFB loop phase margin, worse phase state (deg) | 88.44 | 88.66 | 87.92 | at least 55 |
| loop operating point, CM off VCM (mV) | 7.06 | 6.39 | 1.86 | at most 50 |

The same two benches at the four crossings of crossings/kaus2d_crossings.toml (`signoff sim
crossings/kaus2d_crossings.toml startup` and `loop`, commit 06a0f11) stay within the figures above:
start-up 0.40-0.61 us, OTA phase margin 87.76-88.37 deg, CMFB phase margin 87.82-88.80 deg and the
loop's operating point 4.66-7.45 mV off VCM. doc/crossings.md has not been regenerated with the bias
drawn.

The planted fault bias_no_startup puts MS1's gate on VSS in both the schematic and the layout script,
and its build remakes both (`make netlists layout`), so the simulated, extracted bias has no
injector. The faulty layout is itself DRC clean and matches the faulty schematic in LVS. In the
faults check of signoff/kaus2d.toml (`signoff run signoff/kaus2d.toml --only faults -j 1`, commit
938e9b1) the patched copy's bias stays dead after PD release at every corner, the post script prints
the run length of 12 us, and bias_startup fails at tt, ss_cold and ff_hot. The check's clean
reference run, the whole specification at one simulation at a time on a shared machine, did not
finish within signoff's 60-minute time-out, so that run of the check ended in an error, with the
clean bias_startup figures those of the table above. Section 6 shows why the PD-release case is the
one that catches the fault.

## 6. Start-up without the injector

Runs at tt of the startup bench on netlists without the injector show why the PD-release case is
the one that catches a start-up fault. With MS1 and MSW removed, PD release stays dead (0.2 nA),
while the ramp case stays dead at tt but starts by itself at ff_hot. With MS1 removed or its gate
on VSS, the ramp case starts by itself 1.7-1.8 us after AVDD is final. A beta multiplier with K > 1
has a loop gain near K at very low current, so the displacement currents of a ramp can seed its
growth, while the forced rails at PD release cannot.

## 7. Limits of the design

A constant-gm core sets gm, not current, so I_U is 7.4 uA at ss_cold and 15.8 uA at ff_hot. The OTA's
slew at ss_cold and its current at ff_hot follow this spread, and the bias draws 95 uA at ff_hot
against a 120 uA budget. A CTAT term from an rppd across MN1 left the operating point in the dead
state at every corner, and K = 8 gave the same spread, because the spread comes from the resistor
corner and mobility over temperature. ff_hot has the least NMOS drain margin, because V(ND) falls
with temperature while the MNU saturation voltage rises (0.36 V at tt, 0.50 V at ff_hot). No PSRR run
has been made. The tall MNX and MPY (10 um and 12 um fingers) set the height of their rows, so the
cell's height follows them.
