# kaus2d_bias — beta-multiplier bias

## 1. Function

kaus2d_bias is a constant-gm beta multiplier (K = 4) that sets the unit current I_U of the OTA and
CMFB, 5.44 uA at tt. The core's own PMOS mirror diode gives VBP, and replica stacks of the OTA's unit
devices turn I_U into the other three gate voltages that the OTA and CMFB use. A start-up circuit
injects into the core and charges VCMREF and VBNC only while the core is off, and PD forces every
gate to its rail with no path from AVDD left on. The cell draws about 3.9 I_U (21.0 uA at tt). It is
xschem/kaus2d_bias.sch, drawn in KLayout by layout/kaus2d_bias.py (`make layout`), and every
sign-off bench simulates it as its extracted netlist.

## 2. Ports

The cell has the following ports.

| port | direction | function |
|---|---|---|
| PD, PDB | in, AVDD level | power-down, from the PD level shifter |
| VBP | out | gate of the PMOS unit sources (MPU), the core's mirror diode |
| VBPC | out | gate of the PMOS cascodes (MPC) |
| VBNC | out | gate of the NMOS cascodes (MNC) |
| VCMREF | out | gate of a cascoded unit sink at I_U, the OTA's VBN and the CMFB's reference |
| AVDD, VSS | supply | 3.0-3.6 V |

## 3. Circuit and sizes

The core is MN1 (w=2u l=2u, as a diode) against four separate units MN2A-D over R1, with MP1 and MP2
(MPU units, w=4u l=4u) as a 1:1 mirror. R1 is an rppd of about 104 squares (27.1 kohm at tt, body to VSS),
drawn as 8 stripes of 11.87 um with 7 bends (w=1u l=11.87u b=7); the schematic and the extracted
netlist carry the PCell's own l and b, since the kit's model adds the bends to (b + 1) l. MP2's gate
is the VBP output, so the OTA's tail and loads copy the core's own diode. Three further branches,
each fed by MPU units from VBP or sunk by MNU units on VCMREF, make the other outputs, as listed
below.

| output | stack | current | what it copies |
|---|---|---|---|
| VCMREF | MPA into MNCA (MNC replica, gate VBNC) over MNUA (2u/7u, the OTA's sink unit) | I_U | the gate of a cascoded unit sink at I_U |
| VBNC | MPV1 and MPV2 (two MPU units in series) into MND (w=1u l=14u, a diode) | about I_U/2 | VBNC = Vt + 2 Vov of a long device |
| VBPC | MNUE1-3 (three MNU units in series on VCMREF) from MPY (w=4u l=1u) and MPCE (w=1.3u l=1u) | about I_U/3 | the MPU drains sit at AVDD - Vsg(MPY) |

A constant-gm core holds gm, so I_U follows the mobility and R1 over the corners (4.1 to 8.3 uA),
and so does a sink's Vdsat. MND is long enough that its Vgs exceeds a cascode's by more than the
sink's Vdsat, and both move together with I_U, so the sink drains track the sinks' own saturation
voltage; the near-threshold diode of the 20-unit design set a drain voltage that fell with
temperature while the Vdsat rose (doc/design-notes.md, section 2, note 16). MPY is wide and short,
so the PMOS unit drains sit 0.70 V (ff_hot) to 0.89 V (ss_cold) below AVDD. MPCE has the current
density of the OTA's 4u/1u cascodes at I_U. The half and third branches keep the cell at about
3.9 units.

In power-down, MS2 charges the start-up node SU to AVDD, and SU follows an AVDD ramp through CSU
(200 fF MIM). While SU is high, MS1 (2u/1u) injects from VBP into NA through MSW, MS4 (2u/0.5u)
charges VCMREF from AVDD through MSK, and MS5 (1u/0.5u) charges VBNC from AVDD through MSL. MSW,
MSK and MSL are gated by PDB, so no start-up path conducts in power-down. MS3 (gate NA) in series
with MS3B (gate VCMREF) discharges SU once the core runs and VCMREF is near its final value, and then
holds it at VSS, so the start-up draws no static current. VCMREF carries about 2 pF (CVCM and the
sink gates), which I_U alone would take about 0.6 us to charge at ss_cold; the VCMREF and VBNC
overshoots that the kicks leave return quickly, because both nodes are diode-connected. Gating MS3
by VCMREF alone would let a VCMREF kick end the start-up during a supply ramp before the core runs
(doc/design-notes.md, section 3, note 8). MPD1 and MPD3 pull VBP and VBPC to AVDD and MND1-3 pull
NA, VCMREF and VBNC to VSS. CVCM (1 pF MIM) holds VCMREF against the charge kicks of the CMFB's
reference switch.

## 4. Layout

The cell is 72.2 x 52.2 um (3767 um2). It is built from rows of the kit's PCells with straight
wiring on Metal1 to Metal3, and the two MIM capacitors lie over the rows.

![kaus2d_bias](../plots/kaus2d_bias.png)

The rows, from the bottom, are listed below. Each row has its taps on one side and a tie row on the
other, or shares a channel of Metal2 tracks with the row next to it.

| row | devices, left to right | matching |
|---|---|---|
| NMOS core | dummy, MN2A, MN2B, MN1, MN2C, MN2D, dummy (2u/2u) | MN2A-D centred on MN1 (2 2 1 2 2), end dummies |
| NMOS replicas | dummy, MNUA, MNUE1, MNUE2, MNUE3, dummy (2u/7u); MNCA (2u/1u) | sinks on VCMREF side by side between dummies |
| NMOS switches | MND1-3, MS3B, MS3, MS1, MSW, MS4, MSK, MS5, MSL; MND | |
| PMOS mirror | dummy, MPA, MP1, MP2, MPV1, MPV2, dummy (4u/4u); MPCE; MPY | MP1 and MP2 in the centre, end dummies |
| PMOS switches | MS2, MPD1, MPD3 | |

Substrate ties run below the core row and between the replica and switch rows, so every N+ area
lies within 20 um of a tie (LU.b). One N-well holds both PMOS rows, with its ntap row between
them. Nine Metal3 risers at the left join the tracks of each net, and the ports are labelled on
Metal2 at the left edge. MND (14 um long) stands in the switch row, which is the shorter one, to
keep the cell narrow. R1 stands to the right of the core row, with its two heads on the NR track
and the substrate tie track. CVCM (1 pF) lies over the replica, switch and mirror rows and CSU over
the PMOS switches, at least 2.2 um above CVCM. Under them the wiring is on Metal1 and Metal2 only,
so their bottom plates (VSS and AVDD) shield it. Each plate comes out on a tab, left of the
capacitor, to a stack of vias on its net's track.

`signoff run signoff/kaus2d_bias.toml --only drc,lvs` finds the cell clean in the kit's DRC deck,
and LVS matches 35 devices and 8 ports (the dummies are dropped as shorted). layout/rules.py finds
no LU.b or wide-metal spacing violation. The extracted wiring capacitance is 201 fF in all
(`signoff extract signoff/kaus2d_amp.toml`, capacitance only), of which the nets below carry the
amounts listed.

| net | VCMREF | VBP | VBPC | VBNC | NA | SU |
|---|---|---|---|---|---|---|
| extracted wiring (fF) | 49.7 | 44.8 | 20.4 | 36.0 | 24.2 | 21.1 |

## 5. Figures

The table below is from benches/bias_op.sp on the extracted bias (signoff/kaus2d_bias.toml in the
CI run on commit d08a4ea, SIGNOFF PASS). The extraction is of
capacitance only, so these operating-point figures equal the schematic's. The bench loads the
outputs with the OTA's gates (12 MPU units on VBP, 4 MPC on VBPC, 12 MNC on VBNC and the 8 VBN sinks
of 2u/7u on VCMREF) and a CMFB reference switch.

| figure | tt (3.3 V, 27 C) | ss_cold (3.0 V, -40 C, wcs) | ff_hot (3.6 V, 125 C, bcs) |
|---|---|---|---|
| VBP (V) | 2.015 | 1.740 | 2.207 |
| VBPC (V) | 1.229 | 0.759 | 1.702 |
| VBNC (V) | 1.517 | 1.432 | 1.776 |
| VCMREF (V) | 1.239 | 1.209 | 1.373 |
| PMOS / NMOS unit current (uA) | 5.44 / 5.48 | 4.03 / 4.05 | 8.19 / 8.29 |
| bias supply current (uA) | 21.0 | 15.6 | 31.8 |
| MPU drain below AVDD (V) | 0.801 | 0.884 | 0.703 |
| MNU drain above VSS (V) | 0.586 | 0.481 | 0.824 |
| power-down current (uA, from a transient) | 1e-6 | 3e-8 | 0.00055 |

The sink drain (MNU drain) now rises with I_U, from 0.48 V at ss_cold to 0.83 V at ff_hot, as the
sinks' Vdsat does (0.40 to 0.67 V in the OTA).

The configuration's one row, bias_unit_current, holds the PMOS unit current between 4 and 20 uA.
The slower OTA output slews over 0.4 V into about 4 pF with 2 I_U, which at 4 uA takes 200 ns of
the 450 ns hold; at 20 uA the OTA (12 units) stays within 240 uA and the bias within 80 uA.

Start-up is run with the bias extracted in the configuration of the whole S/H (startup bench of
the CI run on commit d08a4ea). The figure is the later of the PD-release and supply-ramp
cases, to 1 % of the bias cell's final supply current. The project's budget for this stage is
0.45 us at every corner.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| start-up to 1 % of the final current (us, worst of PD release and ramp) | 0.356 | 0.386 | 0.438 | at most 2 |
| final bias supply current in the startup bench (uA) | 21.0 | 15.6 | 31.8 | |

The planted fault bias_no_startup puts the gates of MS1, MS4 and MS5 on VSS in both the schematic
and the layout script, and its build remakes both (`make netlists layout`), so the simulated,
extracted bias has no start-up. With the bias then dead after PD release and after the ramp, the
post script prints the run length of 12 us, and bias_startup fails (`signoff sim
signoff/kaus2d.toml startup --corner tt` on the patched copy). With MS1 alone disabled, MS4 and MS5
keep conducting from AVDD (36 uA at tt on the schematic) and the row passes at tt and ss_cold, which
is why the fault disables all three.

## 6. Start-up without the injector

Runs of the 20-unit design at tt on netlists without the injector showed why the PD-release case is
the one that catches a start-up fault. With MS1 and MSW removed, PD release stayed dead, while the
ramp case started by itself at ff_hot. A beta multiplier with K > 1 has a loop gain near K at very
low current, so the displacement currents of a ramp can seed its growth, while the forced rails at
PD release cannot.

## 7. Limits of the design

A constant-gm core sets gm, not current, so I_U is 4.03 uA at ss_cold and 8.19 uA at ff_hot, 0.8 %
above the 4 uA floor at ss_cold while the OTA draws 65.9 uA at tt against its 66 uA budget. With R1
at 11.8 um the OTA drew 66.5 uA (release run on commit 193cd5d), and R1 can move by only about
0.5 % either way before one of the two is crossed. The spread comes from the resistor
corner and the mobility over temperature. The start-up time depends on the race between the kicks
and the discharge of SU, and moved by up to 0.2 us at one corner for a change of injector size
(doc/design-notes.md, section 3, notes 6 to 8). No PSRR run has been made.
