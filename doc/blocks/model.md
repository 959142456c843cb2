# kaus2d behavioural model

The model (model/kaus2d/model.py) computes the held differential output of kaus2d from the charge
equations of the single-ended to differential S/H (R. Jacob Baker, "CMOS Mixed-Signal Circuit
Design", chapter 2, "A Single-Ended to Differential Output S/H"), with parameters taken from block
benches at the same corner. The command bench `model` (benches/model_bench.py) runs those block
benches and the core's own 16-level transient at every corner, and compares the two. Every analog
leaf is extracted from its layout in every run, and the kit's standard cells from the kit's
layouts.

## 1. Equations

The symbols below are used throughout. Vout is OUTP - OUTN and Vin - VCM is the input level.

| symbol | meaning |
|---|---|
| C_I, C_F | sampling and feedback capacitors, one 1 pF cap_cmim each |
| C_in,ota | OTA input capacitance of one side, differential drive |
| C_p | other capacitance of one summing node (wiring, S2 off, MIM top plate) |
| beta | C_F / (C_F + C_I + C_in,ota + C_p) |
| Vid(Vout) | OTA differential input that holds Vout (its DC transfer) |
| A(Vout) | Vout / (Vid(Vout) - Vid(0)), and the slope at Vout = 0 |
| Vos,ota | -Vid(0) |
| Verr,net(Vin - VCM) | held error of the switch network and its clocks with an ideal amplifier |
| I_out | OTA output current in slew, 5 bias units (half the tail) |
| omega_u | OTA unity-gain frequency with its hold load |

Held output for a DC input, solved by fixed-point iteration because A depends on Vout:

    Vout    = (G_I (Vin - VCM) + Verr,net(Vin - VCM) + Vos,out) / (1 + 1/(A(Vout) beta))
    G_I     = C_I / C_F
    Vos,out = Vos,ota / beta

Verr,net is what the switches leave on the held output: S2's channel charge, divided between each
summing node and VCM by what the x node and the phase lines show it while S2 opens, the charge of
S1, S3 and S4, and the ratio of the drawn capacitors with their wiring. It is measured, not
computed, because the division depends on the level (S1p's PMOS carries channel only above about
1.3 V and loads PH1B) and on the drawn generator's edges: a charge taken at VIN = VCM with the
outputs held missed a step of about 0.1 mV between -0.27 and -0.16 V (doc/design-notes.md,
section 5, item 5). The model reads it linearly between the 16 measured levels, holds the end
values up to 10 mV beyond them and refuses a level further out. It is measured in single-ended use
(VINN on the VCM pin net), as the core's 16-level transient runs.

Settling of a 1.6 V step: the output slews at 2 I_out / C_L (differential) until the remaining
error equals SR tau, then decays as exp(-t / tau) with tau = 1 / (beta omega_u). C_L of one output
is the 2 pF next stage, the CMFB's 0.2 pF C_C, 36 fF of wiring and C_F in series with the rest of
the summing node.

Distortion: in the sample phase x lags the source by tau(V) = R_source C_VIN(V) + R_on(V) C_I, so
the sample is Vin - tau(V) dVin/dt when ph1e falls. C_VIN(V) is all that the source charges at the
VIN pin, C_I with S1p's channel and junctions, and it steps up where the PMOS of S1p turns on. The
held output then follows A(Vout).

Noise is an estimate, because ngspice has no periodic noise analysis. Each summing node samples
kT (C_F + C_I + C_in,ota + C_p) when S2 opens, and that charge reaches the output over C_F. The
OTA's own noise in hold is the .noise output density integrated from 1 kHz to 1 GHz. The two
sources add in power.

The OTA's share is also split by device group, from the per-device output densities that ngspice
writes for the same .noise run. The bench sorts the OTA's transistors by the nets on their
terminals, with drain and source taken as one channel because an extraction may swap them. The
groups are listed below. Every device of the bias cell counts to the bias, and the rest holds the
dummies and the series resistance of the deck's capacitors. Each group's density is integrated
like the total. The bench fails when the groups' densities do not add up to the total density in
power within 0.01 % at every frequency, and the model fails when the integrated groups miss the
integrated total by more than 0.1 %.

| group | transistors |
|---|---|
| pair | gate on INP or INN |
| tail | PMOS, channel on the pair's common source |
| sinks_vbn, sinks_cmc | NMOS, channel from a folding node to anything but an output, gate on VBN (tied to VCMREF in the core) or on CMC |
| nmos_cascodes | NMOS, channel from a folding node to an output |
| pmos_cascodes | PMOS, channel on OUTP or OUTN |
| loads | PMOS, channel on a PMOS cascode's source |
| (any of the two above) | a resistor on a sink's or a load's source, as source degeneration |
| bias | every device of kaus2d_bias |
| rest | every other device of the deck |

## 2. Parameters

Every parameter comes from a block bench at the corner of the run (deck templates in benches/,
written with the corner's models and cells into the run folder), never from the core transient
that the model is compared with.

| parameter | bench | how |
|---|---|---|
| Vid(Vout), A(Vout), Vos,ota | model_ota.sp | DC sweep of Vout over +/-1 V, OTA and CMFB in hold with hold loads, DC feedback through inductors |
| omega_u, C_in,ota | model_ota.sp | AC: unity-gain frequency; input admittance at 1 MHz |
| C_I, C_F | model_switch.sp | AC current of one cap_cmim at 1 MHz |
| C_p | model_switch.sp | AC: kaus2d_swnet in hold, driven differentially at its summing nodes, less C_I + C_F |
| R_on(V) | model_switch.sp | S1p of kaus2d_swnet with ph1 and ph2 on, a DC current through S1p, S4 and S1n, from the probed xp, input 0.7-2.3 V at the corner's supply |
| C_VIN(V) | model_switch.sp | kaus2d_swnet in the sample phase, AC current of the VIN pin at 1 MHz, 17 levels over 0.7-2.3 V |
| Verr,net(V) | model_net.sp | transient of kaus2d_swnet at the 16 levels of the core's deck (benches/levels16.spice), driven by the kit inverter, kaus2d_lsup and kaus2d_clkgen with the core's wire estimates and the CMFB on the phases, the OTA replaced by a linear transconductor with C_in,ota on each input, gain 5.2e8 to 6.5e8 into 1 Tohm loads and the OTA's unity-gain frequency with the hold load; held Vout less the level, 450 ns into each hold |
| I_out | model_bias.sp | PMOS unit current of kaus2d_bias with the load of bias_op.sp |
| OTA noise, by device group | model_noise.sp | .noise of the OTA and bias in the hold loop, with each device's own density |

The noise deck leaves the CMFB out, because its switches are fully on in hold and the kit's hv
NMOS then reads negative thermal noise. Its C_C stays on the outputs with the DC path of loop.sp,
and S4 is an ideal shared node. The bench's DC resistors are noiseless (noisy=0). The network
deck's CMFB drives no OTA: it is there for its load on the phases, the outputs and VCM, with VCMREF
held at 1.06 V. Its amplifier sets part of the network's offset while S2 opens: at tt the line's
offset read -0.0227 mV as built, -0.0060 mV without C_in,ota and -0.0141 mV with five times the
transconductance (scratch runs, doc/design-notes.md, section 5, item 5).

The figures of this section and of sections 3 and 4 come from one run, called the run below: the
clean-clone CI run on commit fd6fc30 (`bash .ci/run` with an empty HOME, SIGNOFF PASS on
signoff/kaus2d.toml), every analog leaf extracted. A `signoff run signoff/kaus2d.toml` on the
working tree before that commit gave the same figures. The block parameters at the three corners
are listed below.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| C_I = C_F (fF) | 1002.6 | 1102.2 | 903.1 |
| C_p (fF) | 17.6 | 17.9 | 17.4 |
| C_in,ota (fF) | 114.7 | 112.2 | 116.9 |
| beta | 0.4690 | 0.4721 | 0.4654 |
| A at Vout = 0 (dB) | 80.2 | 81.3 | 70.1 |
| A at Vout = +/-0.8 V | 9376 | 10297 | 2820 |
| OTA unity-gain frequency (MHz) | 33.1 | 27.3 | 41.2 |
| I_out (uA) | 50.5 | 36.8 | 78.9 |
| Vos,ota (uV) | 0.0 | 0.0 | 0.0 |
| Verr,net over the 16 levels (mV) | -0.154 to +0.075 | -0.116 to +0.019 | -0.175 to +0.136 |
| Verr,net line: gain (%) / offset (mV) | +0.0177 / -0.0227 | +0.0107 / -0.0419 | +0.0244 / +0.0275 |
| Verr,net step from -0.27 to -0.16 V (mV) | +0.122 | +0.077 | +0.091 |
| R_on of S1p over 0.7-2.3 V (ohm) | 74-98 | 66-105 | 71-107 |
| C_VIN over 0.7-2.3 V (fF) | 1194-1407 | 1298-1501 | 1091-1312 |

## 3. Figures

The bench prints the following figures at each corner in the clean-clone CI run on commit d08a4ea
(the 12-unit OTA). Rows marked core come from the extracted core transient, and the others from
the model.

| figure | source | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| agree_pct (%FS) | model against core | 0.0024 | 0.0017 | 0.0054 |
| gain_err_pct (%) | model | +0.0028 | -0.0010 | -0.0043 |
| core_gain_err_pct (%) | core, extracted | -0.0007 | -0.0032 | -0.0125 |
| gain_err_diff_pp | model less core | +0.0035 | +0.0022 | +0.0082 |
| offset_mv | model | -0.0232 | -0.0423 | +0.0263 |
| core_offset_mv | core, extracted | -0.0223 | -0.0384 | +0.0234 |
| offset_diff_mv | model less core | -0.0010 | -0.0039 | +0.0029 |
| settle_ns (0.05 % of 1.6 V) | model | 297.7 | 400.3 | 209.5 |
| thd_dbc (29/64 MHz, 0.8 V) | model | -71.8 | -71.4 | -71.9 |
| thd_dbc of the thd bench, for comparison | circuit, every leaf extracted | -71.4 | -70.8 | -71.6 |
| noise_uvrms (estimate) | model | 153.7 | 128.9 | 187.4 |

The core's line is the least-squares fit through its 16 held values, and the model's is fitted to
its own values at the same 16 input levels. The input levels are read from the bench sources at
each ph2 rising edge, because S1p's opening kicks the VIN pin by about 1 mV for a few ns. The
model's settling time is longer than on the 20-unit OTA (70.9-126.8 ns), because it takes the slew
at 3 units a side, the mean of the 2 and 4 units at which the two outputs slew.

The noise splits by source and by the OTA's device groups as below, in the same run. Each group is
given in uVrms at the output, with its share of the OTA's noise power in parentheses.

| figure (uVrms) | tt | ss_cold | ff_hot |
|---|---|---|---|
| noise_sampled_uvrms, S2 kT/C | 132.6 | 111.1 | 161.7 |
| noise_ota_uvrms, OTA in hold | 77.6 | 65.3 | 94.6 |
| noise_pair_uvrms | 64.8 (69.7 %) | 54.6 (69.9 %) | 79.5 (70.7 %) |
| noise_sinks_vbn_uvrms | 29.0 (14.0 %) | 24.1 (13.6 %) | 34.9 (13.6 %) |
| noise_sinks_cmc_uvrms | 20.5 (7.0 %) | 17.1 (6.9 %) | 24.6 (6.8 %) |
| noise_loads_uvrms | 22.8 (8.6 %) | 19.5 (8.9 %) | 27.0 (8.1 %) |
| noise_nmos_cascodes_uvrms | 5.4 (0.5 %) | 4.3 (0.4 %) | 6.9 (0.5 %) |
| noise_pmos_cascodes_uvrms | 3.6 (0.2 %) | 2.9 (0.2 %) | 4.8 (0.3 %) |
| noise_tail_uvrms | 0.06 | 0.05 | 0.08 |
| noise_bias_uvrms | 0.2 | 0.2 | 0.3 |
| noise_rest_uvrms | 0.9 | 0.8 | 1.0 |

The pair carries 70 % of the OTA's noise power at every corner, so the OTA's noise factor (total
over pair, in power) is about 1.4. On the 20-unit OTA (tail 10, loads 5 + 5, 4u/4u sinks), the
split on the working tree of commit 1ac88fb gave the pair 49 %, the sinks 34 % and the loads 16 %,
a noise factor of about 2.0, with the OTA at 132.8 uVrms at ff_hot (run folders of that work:
build/model/m_tt and m_ff_hot). The 1 pF on each output inside the OTA lowers the whole of the
OTA's share by narrowing the hold bandwidth.

The model's THD is within 0.6 dB of the thd bench's on the circuit at every corner. Almost all of
it is second harmonic from the step of C_VIN, which the 1 kohm source must charge at the input's
slope. With R_on(V) C_I alone the model gave -88.7 to -93.9 dBc (doc/design-notes.md, section 5).

## 4. Project rows

The model bench carries four rows of the project besides the locked model_agreement and
output_noise rows.

| row | figure | bound | reason |
|---|---|---|---|
| model_gain_err_diff | gain_err_diff_pp | -0.003 to +0.01 pp | each case below but the halved finite-gain term at ss_cold falls outside |
| model_offset_diff | offset_diff_mv | -0.008 to +0.008 mV | each case of the network's error falls outside at every corner |
| model_gain_error | gain_err_pct | -0.1 to +0.1 % | one LSB of a 10-bit converter at full scale, before trim |
| noise_goal | noise_uvrms | at most 190 uVrms, ff_hot only | the sampled kT/C is 161.5 uVrms there, so the OTA may add at most about 100 uVrms |

The bounds were derived again when the OTA went to 12 units (79-85 dB), because a higher gain
shrinks the finite-gain term that the earlier bounds were sized on. Each case is the model rerun
on each corner's own parameters and core levels, with one term scaled: the OTA's finite-gain term
1/(A beta) (Vid(Vout) scaled), or Verr,net. The runs were `signoff sim signoff/kaus2d.toml model`
at each corner on commit f53776f, the design of this document, with every leaf extracted.

| case | tt gain (pp) / offset (mV) | ss_cold | ff_hot |
|---|---|---|---|
| as built | +0.0036 / -0.0010 | +0.0022 / -0.0040 | +0.0084 / +0.0029 |
| finite-gain term halved | +0.0111 / -0.0010 | +0.0081 / -0.0040 | +0.0231 / +0.0029 |
| finite-gain term doubled | -0.0115 / -0.0010 | -0.0096 / -0.0040 | -0.0209 / +0.0029 |
| Verr,net halved | -0.0054 / +0.0106 | -0.0032 / +0.0172 | -0.0039 / -0.0102 |
| Verr,net doubled | +0.0214 / -0.0242 | +0.0130 / -0.0463 | +0.0330 / +0.0293 |
| Verr,net sign reversed | -0.0322 / +0.0455 | -0.0194 / +0.0806 | -0.0407 / -0.0497 |

The gain band fails every finite-gain case and every network case at every corner, except the
halved finite-gain term at ss_cold (+0.0081 pp), which lies below the figure as built at ff_hot
(+0.0084 pp), so no single band can fail it. The halved network term at ss_cold is caught by
0.0002 pp. The offset band fails the halved, doubled and reversed network term at every corner.
The finite-gain term does not move the offset.

The planted fault tests/faults/swnet_feedback_cap_narrow.patch is a slip in layout/kaus2d_swnet.py:
C_F of both halves drawn from a MIM 25.6 um wide instead of 25.8 um, with the schematic following
for LVS. The held gain C_I/C_F rises by about 0.8 %. The model takes the network's held error from
the drawn network with its clocks, so the model and the core move together and only the model's
own bound can catch it. Its [[fault]] entry names spec:model_gain_error. Scratch runs of the model
bench on a patched copy of commit f53776f read the model's gain error at +0.776 % at tt and
+0.773 % at ss_cold, with the gain and offset differences inside their bands.

The earlier planted fault, tests/faults/swnet_summing_node_pf.patch (2 pF more on each summing
node to VSS), halves beta. At the 12-unit OTA's gain the gain error stays inside its bound, so its
[[fault]] entry now names spec:noise_goal. A scratch run on a patched copy of commit f53776f at
ff_hot read the model's noise at 244.1 uVrms, against 187.4 uVrms as built, and its gain error at
-0.046 %.

## 5. Long records

The long records are made outside CI from the parameters of one model-bench run, by default the tt
run of `make model-params`. `make model-records` writes doc/model-records.md with the 1024-level
transfer (gain, offset, INL, step error), two 4096-sample spectra (about 10 kHz and 498 kHz) and
the noise budget by source. `make model-transfer`, `make model-spectrum` and `make model-noise`
print one record each. MODEL_PARAMS selects another run's params.json.
