# kaus2d_bias — beta-multiplier bias

## 1. Function

kaus2d_bias is a constant-gm beta multiplier (K = 4) that sets the unit current I_U of the OTA and
CMFB, 10 uA at tt. Replica stacks of the OTA's own unit devices turn I_U into the four gate
voltages that the OTA and CMFB use. A start-up circuit injects only while the core is off, and PD
forces every gate to its rail with no path from AVDD left on. The cell is xschem/kaus2d_bias.sch.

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
R1, with MP1 and MP2 (MPU units, w=4u l=2u) as a 1:1 mirror. R1 is rppd w=1u l=72u (18.7 kohm, body
to VSS), which gives I_U = 10 uA at tt. The outputs come from replica stacks, each fed I_U by a unit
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

## 4. Figures

The table below is from benches/bias_op.sp on the schematic, with a bench gate load of 40 MPU,
10 MPC, 20 MNU and 10 MNC units and a CMFB reference switch, run by `signoff sim` on a configuration
that lists the OTA, CMFB and bias schematics.

| figure | tt (3.3 V, 27 C) | ss_cold (3.0 V, -40 C, wcs) | ff_hot (3.6 V, 125 C, bcs) |
|---|---|---|---|
| VBP (V) | 2.058 | 1.777 | 2.257 |
| VBPC (V) | 1.133 | 0.695 | 1.546 |
| VBNC (V) | 1.693 | 1.824 | 1.572 |
| VCMREF (V) | 1.059 | 1.054 | 1.147 |
| PMOS / NMOS unit current (uA) | 10.10 / 10.10 | 7.36 / 7.36 | 15.79 / 15.75 |
| bias supply current (uA) | 60.7 | 44.1 | 95.4 |
| MPU drain below AVDD (V) | 0.792 | 0.870 | 0.712 |
| MNU drain above VSS (V) | 0.625 | 0.718 | 0.506 |
| power-down current (uA, from a transient) | 0.00023 | 4e-8 | 0.00068 |

In power-down every output is within 0.3 uV of its rail (ff_hot). Start-up, loaded by the OTA and
CMFB themselves (benches/startup.sp and the row bias_startup), is given in section 4 of
doc/datasheet.md. The planted fault bias_no_startup (MS1's gate on VSS) leaves the bias dead after
PD release, and the post script then prints the run length.

## 5. Start-up without the injector

Runs at tt of the startup bench on netlists without the injector show why the PD-release case is
the one that catches a start-up fault. With MS1 and MSW removed, PD release stays dead (0.2 nA),
while the ramp case stays dead at tt but starts by itself at ff_hot. With MS1 removed or its gate
on VSS, the ramp case starts by itself 1.7-1.8 us after AVDD is final. A beta multiplier with K > 1
has a loop gain near K at very low current, so the displacement currents of a ramp can seed its
growth, while the forced rails at PD release cannot.

## 6. Limits of the design

A constant-gm core sets gm, not current, so I_U is 7.4 uA at ss_cold and 15.8 uA at ff_hot. The OTA's
slew at ss_cold and its current at ff_hot follow this spread, and the bias draws 95 uA at ff_hot
against a 120 uA budget. A CTAT term from an rppd across MN1 left the operating point in the dead
state at every corner, and K = 8 gave the same spread, because the spread comes from the resistor
corner and mobility over temperature. ff_hot has the least NMOS drain margin, because V(ND) falls
with temperature while the MNU saturation voltage rises (0.36 V at tt, 0.50 V at ff_hot). No PSRR run
has been made.
