# kaus2d behavioural model

The model (model/kaus2d/model.py) computes the held differential output of kaus2d from the charge
equations of the single-ended to differential S/H (R. Jacob Baker, "CMOS Mixed-Signal Circuit
Design", chapter 2, "A Single-Ended to Differential Output S/H"), with parameters taken from block
benches at the same corner. The command bench `model` (benches/model_bench.py) runs those block
benches and the core's own 16-level transient at every corner, and compares the two. The drawn OTA
and CMFB are extracted in every run, and the other blocks are schematics.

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
| dQinj | S2 charge left on gn less that left on gp |
| I_out | OTA output current in slew, 5 bias units (half the tail) |
| omega_u | OTA unity-gain frequency with its hold load |

Held output for a DC input, solved by fixed-point iteration because A depends on Vout:

    Vout    = G (Vin - VCM) + Vos,out / (1 + 1/(A(Vout) beta))
    G       = (C_I / C_F) / (1 + 1/(A(Vout) beta))
    Vos,out = Vos,ota / beta + dQinj / C_F

S4 takes the same charge from both x nodes, because they are one node once it closes, so it moves
only the common mode. S1 and S3 open after the summing nodes float, so their charge does not reach
the differential output.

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
OTA's own noise in hold is the .noise output density integrated from 1 kHz to 1 GHz.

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
| dQinj, S4 charge | model_switch.sp | transient of kaus2d_swnet driven by kaus2d_lsup and kaus2d_clkgen, outputs held at VCM, VIN = VCM, the core's wire estimates on the phases; island charges before ph1e falls and 200 ns into hold |
| I_out | model_bias.sp | PMOS unit current of kaus2d_bias with the load of bias_op.sp |
| OTA noise | model_noise.sp | .noise of the OTA and bias in the hold loop |

The noise deck leaves the CMFB out, because its switches are fully on in hold and the kit's hv
NMOS then reads negative thermal noise. Its C_C stays on the outputs with the DC path of loop.sp,
and S4 is an ideal shared node. The bench's DC resistors are noiseless (noisy=0). The injection
deck holds the outputs with ideal sources and the OTA input as a linear C_in,ota, and it carries no
CMFB switch load on the phases.

The block parameters at the three corners are listed below (the model bench in the clean-clone CI
run on commit c4db777, extracted OTA and CMFB).

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| C_I = C_F (fF) | 1002.6 | 1102.2 | 903.1 |
| C_p (fF) | 11.3 | 12.1 | 10.5 |
| C_in,ota (fF) | 114.9 | 112.2 | 117.8 |
| beta | 0.4704 | 0.4733 | 0.4668 |
| A at Vout = 0 (dB) | 80.2 | 81.3 | 70.1 |
| A at Vout = +/-0.8 V | 9377 | 10298 | 2821 |
| OTA unity-gain frequency (MHz) | 33.1 | 27.3 | 41.2 |
| I_out (uA) | 50.5 | 36.8 | 78.9 |
| Vos,ota (uV) | 0.0 | 0.0 | 0.0 |
| S2 charge on gp / gn (fC) | 3.824 / 3.743 | 3.800 / 3.749 | 4.140 / 4.029 |
| S4 charge from the x node (fC) | -28.1 | -28.0 | -29.9 |
| R_on of S1p over 0.7-2.3 V (ohm) | 74-98 | 66-105 | 71-107 |
| C_VIN over 0.7-2.3 V (fF) | 1210-1490 | 1314-1582 | 1107-1398 |

## 3. Figures

The bench prints the following figures at each corner (the same CI run, whose figures equal those
of `signoff sim signoff/kaus2d.toml model` on the same tree). Rows marked core come from the extracted
core transient, and the others from the model.

| figure | source | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| agree_pct (%FS) | model against core | 0.0042 | 0.0037 | 0.0054 |
| gain_err_pct (%) | model | -0.0220 | -0.0195 | -0.0726 |
| core_gain_err_pct (%) | core, extracted | -0.0261 | -0.0232 | -0.0779 |
| gain_err_diff_pp | model less core | 0.0041 | 0.0036 | 0.0053 |
| offset_mv | model | -0.081 | -0.046 | -0.122 |
| core_offset_mv | core, extracted | -0.056 | -0.024 | -0.090 |
| offset_diff_mv | model less core | -0.025 | -0.023 | -0.032 |
| settle_ns (0.05 % of 1.6 V) | model | 96.6 | 126.6 | 70.7 |
| thd_dbc (29/64 MHz, 0.8 V) | model | -69.7 | -69.2 | -70.4 |
| thd_dbc of the thd bench, for comparison | circuit, extracted OTA and CMFB | -69.3 | -68.6 | -70.0 |
| noise_uvrms (estimate) | model | 172.1 | 144.4 | 209.1 |

The core's line is the least-squares fit through its 16 held values, and the model's is fitted to
its own values at the same 16 input levels. The input levels are read from the bench sources at
each ph2 rising edge, because S1p's opening kicks the VIN pin by about 1 mV for a few ns.

The model's THD is within 0.6 dB of the thd bench's on the circuit at every corner. Almost all of
it is second harmonic from the step of C_VIN, which the 1 kohm source must charge at the input's
slope. With R_on(V) C_I alone the model gave -88.7 to -93.9 dBc (doc/design-notes.md, section 5).

## 4. Project rows

The model bench carries three rows of the project besides the locked model_agreement and
output_noise rows. The bounds were set from the three corners above.

| row | figure | bound | reason |
|---|---|---|---|
| model_gain_err_diff | gain_err_diff_pp | -0.01 to +0.01 pp | half or twice the model's gain-error term moves the difference by 0.0098 pp or more, outside the bound at every corner |
| model_offset_diff | offset_diff_mv | -0.020 to +0.002 mV | see below |
| model_gain_error | gain_err_pct | -0.1 to +0.1 % | one LSB of a 10-bit converter at full scale, before trim |

The offset band was first placed on a residual of 0.023 to 0.032 mV, by which the model's offset
read below the core's at all three corners while S1n had 4 units and S1p 12. The residual came with
those unequal banks. S2's channel charge divides between each summing node and VCM according to
the impedance at its x node, which was 12 units to a 1 kohm source on one side and 4 units to the
100 ohm VCM net on the other, and the injection deck of model_switch.sp reproduces that division
only to about 0.02 fC. In scratch runs of that deck at tt, with the 4-unit bank, the differential
charge moved by about 0.02 fC when the held outputs were returned to the clean VCM source instead
of the VCM pin net, and from -0.054 to -0.091 fC over input levels of 0.7 to 2.3 V, while the model
takes it at VCM alone.
With the 12-unit S1n bank of the VINN pin both x nodes see the same switch, the differential part
of the division almost cancels, and the residual fell to 0.003-0.008 mV.

The band is now derived from the model bench with the OTA, CMFB and bias extracted. The figures
below come from the clean-clone CI run on commit d6e83f0, in which the bench's sources have the edge
corners of benches/edges.spice. The three cases are the model rerun on each corner's own parameters
and core levels of that run, with its injection term scaled by the factor given. That term is the
whole of the model's offset term, because Vos,ota reads below 1e-11 V.

| corner | as built (mV) | half term (mV) | double term (mV) | sign reversed (mV) |
|---|---|---|---|---|
| tt | -0.0029 | +0.0205 | -0.0497 | +0.0906 |
| ss_cold | -0.0072 | +0.0054 | -0.0326 | +0.0435 |
| ff_hot | -0.0080 | +0.0283 | -0.0806 | +0.1372 |

The band of -0.020 to +0.002 mV contains zero and the three figures as built, and each of the three
cases falls outside it at every corner. The closest case is the halved term at ss_cold, 0.0034 mV
above the band. The rest of the residual, 0.003-0.008 mV, is not explained. The same bench before
the edge corners read -0.0051 mV at tt, so the figure moves by about 0.002 mV with the clock
source's time steps alone.

With every analog leaf drawn, both agreement rows on the line are missed and stand in
signoff/pending. The model's offset sits 0.011-0.026 mV above the core's and its gain error
0.006-0.019 pp below (full run of signoff/kaus2d.toml on the working tree after commit 52b1176).
The core's error steps by about 0.15 mV where the PMOS of S1p turns on (VIN between 1.23 and
1.34 V at tt), which the model's S2 injection, taken at VIN = VCM with the outputs held, cannot
hold. The attempts and what was ruled out are in doc/design-notes.md (section 5, item 5). Neither
band is eased.

The planted fault tests/faults/swnet_summing_node_pf.patch enters the wiring estimates on both
summing nodes of kaus2d_swnet as 6 pF instead of 6 fF. Its [[fault]] entry names
spec:model_gain_error. Under such a slip the model and the core move together, because the model
reads C_p from the switch network itself, so only a design bound on a model figure can catch it.
In the faults check of the CI run the model's gain error read -0.2745 % at ff_hot, outside the
bound, and -0.075 % or less in magnitude at the other two corners. A run of the model bench on a
patched copy at ff_hot gave a core gain error of -0.279 %, with model_agreement (0.0025 %FS) and
model_gain_err_diff (0.0046 pp) still met. The offset residual of this section fell to -0.0005 mV
in that run, outside the band of that time (-0.05 to -0.01 mV).

## 5. Long records

The long records are made outside CI from the parameters of one model-bench run, by default the tt
run of `make model-params`. `make model-records` writes doc/model-records.md with the 1024-level
transfer (gain, offset, INL, step error), two 4096-sample spectra (about 10 kHz and 498 kHz) and
the noise budget by source. `make model-transfer`, `make model-spectrum` and `make model-noise`
print one record each. MODEL_PARAMS selects another run's params.json.
