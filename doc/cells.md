# kaus2d — cells and ports

## 1. Levels and ports

The design is held in the levels and cells below. Only the leaf cells are listed in the sign-off
configurations, and the benches include the SPICE levels above them.

| level | cell (file) | ports |
|---|---|---|
| top, SPICE | `kaus2d` (spice/kaus2d.spice) | VIN VINN VCM OUTP OUTN CLK EN READY AVDD DVDD VSS |
| core, SPICE | `kaus2d_core` (spice/kaus2d_core.spice) | VIN VINN VCM OUTP OUTN CLKA PD PRE SEN AVDD DVDD VSS (DVDD-level controls) |
| leaf, xschem | `kaus2d_swnet` switch network: transmission gates, C_Ip, C_In, C_Fp, C_Fn | VIN VINN VCM INP INN OUTP OUTN PH1 PH1B PH1E PH1EB PH2 PH2B AVDD VSS |
| leaf, xschem | `kaus2d_ota` folded cascode | INP INN OUTP OUTN CMC **VBN** VBP VBPC VBNC AVDD VSS |
| leaf, xschem | `kaus2d_cmfb` switched-capacitor CMFB | OUTP OUTN VCM VCMREF CMC PH1 PH1B PH2 PH2B PRE PREB AVDD VSS |
| leaf, xschem | `kaus2d_bias` beta multiplier, start-up, PD | PD PDB VBP VBPC VBNC VCMREF AVDD VSS |
| leaf, xschem | `kaus2d_clkgen` 3-phase non-overlap | CLKH SEN PH1 PH1B PH1E PH1EB PH2 PH2B AVDD VSS |
| leaf, xschem | `kaus2d_lsup` DVDD -> AVDD level shifter | IN INB OUT OUTB AVDD VSS |
| logic, SV | `kaus2d_seq` (rtl/kaus2d_seq.sv) on sg13g2_stdcell; SPICE subcircuit of its routed netlist from `make flow` | clk en clka pd pre sen ready, + VDD VSS in SPICE |

- **VBN**: the gate of the OTA's NMOS folding sinks that the CMFB does not drive. The CMFB drives a
  small split of the sinks, and the rest need a fixed bias, which is VCMREF (the sinks' gate voltage
  when the output CM is at VCM). kaus2d_core wires VBN to the bias block's VCMREF: 4 of
  the 6 sink units a side sit on VBN, 2 on CMC.
- **VINN**: the negative input, sampled onto C_In by the S1n bank as VIN is onto C_Ip. For
  single-ended use it is tied to the VCM pin's net outside the IP, as every single-ended bench does.
- Summing nodes: in `kaus2d_swnet` and `kaus2d_ota`, INN is gp (C_Ip and C_Fp, fed back from OUTP)
  and INP is gn (fed back from OUTN), so that OUTP - OUTN = A (INP - INN) closes negative feedback.
- The level shifters take IN and INB; kaus2d_core makes each INB with a kit sg13g2_inv_1 on DVDD
  because hv gates see only 1.08 V of drive. PD, PRE and SEN reach the analog blocks as PDH/PDHB, PREH/PREHB and SENH.

## 2. Bias convention shared by the blocks

The unit reference current is I_U = 5.44 uA at tt (a constant-gm core: 4.03 uA at ss_cold, 8.19 uA at
ff_hot, doc/blocks/bias.md). The bias block gives the gate voltages of unit devices:
- VBP: PMOS current-source unit MPU = sg13_hv_pmos w=4u l=4u, source at AVDD.
- VBPC: gate of the PMOS cascode units MPC = sg13_hv_pmos w=4u l=1u under MPU units; the MPU drain
  sits 0.70-0.89 V below AVDD.
- VCMREF: NMOS sink unit MNU = sg13_hv_nmos w=2u l=7u, source at VSS; also the CMFB's reference.
- VBNC: gate of the NMOS cascode units MNC = sg13_hv_nmos w=2u l=1u over MNU units; the MNU drain
  sits 0.48-0.83 V above VSS, following the sinks' Vdsat.
- PD high forces VBP and VBPC to AVDD and VCMREF and VBNC to VSS.
Blocks scale current by counts of separate unit instances, not by m=, so that each unit draws its own
mismatch.
