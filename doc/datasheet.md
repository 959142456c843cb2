# kaus2d — single-ended to differential sample-and-hold

## 1. Description

kaus2d is the front end of a 10-bit differential housekeeping ADC at 1 MS/s on IHP SG13G2. It
samples a single-ended, divided-down rail with bottom-plate sampling on C_I = 1 pF and holds it
across C_F = 1 pF as a differential voltage. In hold the two input capacitors are shorted together,
so the OTA's input common mode stays at VCM while the single-ended sample appears differentially at
the output with a gain of one. A second input, VINN, is sampled onto the other input capacitor in
the same way, so a differential input gives OUTP - OUTN = VIN - VINN. The input capacitors move
only differentially in hold, so the OTA's input common mode stays near VCM whatever the input
common mode (section 4).

The analog blocks are on sg13_hv MOS with cap_cmim and rppd: a folded-cascode OTA, its
switched-capacitor CMFB, a beta-multiplier bias with start-up and power-down, transmission-gate
switches and a three-phase non-overlapping clock generator. A wake-up sequencer on sg13g2_stdcell
releases the core once the bias has settled. Every analog leaf (OTA, CMFB, bias, switch network,
level shifter and clock generator) is drawn in KLayout, and every bench simulates it as its
extracted netlist (capacitance only). The wires between the blocks carry estimated loads in
spice/kaus2d_core.spice. The sequencer is simulated as its routed gate netlist, with the kit's
standard cells extracted from the kit's own layouts, as are the four DVDD inverters of the core. A
Python model of the S/H covers gain error, offset, settling, distortion and noise, and a
SystemVerilog real-number view of it serves the converter's digital testbench (section 6).

Each figure in this datasheet names its source (model, schematic or extracted) and the run that
made it. The tables of sections 4 and 9, the model's figures
of section 6 and the plots of section 10 come from the clean-clone CI run named at the head of
section 4, unless a table names another run.

## 2. Pins and operating rules

The IP has the following pins.

| pin | level | function |
|---|---|---|
| VIN | analog, 0.70-2.30 V | input, sampled while CLK is high |
| VINN | analog, 0.70-2.30 V | negative input, sampled with VIN; tied to VCM for single-ended use |
| VCM | analog, 1.50 V | common-mode reference from outside the IP, fixed |
| OUTP, OUTN | analog | held output, OUTP - OUTN = VIN - VINN, each VCM +/- 0.4 V, 2 pF load each |
| CLK | DVDD logic | 1 MHz, 50 %, high for sample and low for hold |
| EN | DVDD logic | high for operation, low for power-down (asynchronous) |
| READY | DVDD logic | every hold that starts with READY high is valid |
| AVDD | 3.0-3.6 V | analog supply |
| DVDD | 1.08-1.32 V | sequencer supply |
| VSS | 0 V | ground |

EN must stay low until AVDD and DVDD are both in range. The sequencer counts CLK periods from EN and
cannot see the bias, so with EN high during an AVDD ramp READY could rise before the bias has
settled. The powerup bench follows this rule from a 10 us AVDD ramp.

For single-ended use VINN is tied to the VCM pin's net outside the IP (after the reference's own
source resistance, at the pin), and then OUTP - OUTN = VIN - VCM. The S1n bank then loads VCM at
each ph1 edge, and the VCM source must settle that charge within the sample phase, as 100 ohm does
(doc/blocks/switch_clock.md, section 4).

For differential use VIN and VINN must each stay inside 0.70-2.30 V, so a full-scale difference
of +/- 0.8 V allows an input common mode of 1.1-1.9 V, and a smaller difference a wider one. The
two sources should have equal impedance, because the tracking lag of each input through its
source then cancels in the difference. The input common mode does not have to equal VCM. The
output common mode is VCM in either use.

VCM is taken through a 100 ohm source and VIN (and VINN when it is driven) through 1 kohm in every
bench, and CLK and EN have 2 ns edges through 100 ohm.

## 3. Timing

The sample is taken when ph1e falls, 1-3 ns before ph1, at the CLK fall. ph2 (hold) rises at least
2 ns after ph1 falls, and ph1 and ph1e rise at least 2 ns after ph2 falls. The held value is read
450 ns after ph2 rises and stays valid until the next CLK rise.

Wake-up takes the following steps. PD follows EN at once, so the bias starts while EN is
synchronised. The first synchroniser flop takes EN at the next CLK fall, and the second at the CLK
rise after it, which releases the sampling switches and the CMFB preset. EN to release is therefore
0.5 to 1.5 us, each flop has half a period to resolve, and the first phase after release is a whole
sample. READY rises at the following CLK fall, and the first valid read comes 450 ns later, 1.45 to
2.45 us after EN plus the clock path's 12-13 ns. While the core is not released, no analog clock
toggles (CLKA = CLK and SEN). The bias has at least 0.5 us before release and 1.0 us before the
first hold.

The phase timing is measured by the clk bench on the level shifter, clock generator and switch
network, and its rows are in section 4 (clock_hold, clock_early, clock_gap_12, clock_gap_21). The
wake bench runs EN 5 ns after a CLK fall (the longest wait) and 5 ns before one (the shortest bias
time before release). Its wake time is the worse of the two, against the 5 us row and the project's
2.5 us row (wake_fast), and the first hold with READY high in each run must lie within 0.1 % of the
last (ready_first_hold).

## 4. Electrical characteristics

The table below holds every row of the specification and the project's own rows, with the worst
figure over the corners named and the corner where it falls. The locked corners are tt (tt, 3.3 V,
27 C, DVDD 1.2 V), ss_cold (ss, 3.0 V, -40 C, rppd and MIM wcs, DVDD 1.08 V) and ff_hot (ff, 3.6 V,
125 C, rppd and MIM bcs, DVDD 1.32 V). The output offset is 3 sigma about the mean of 30 fixed-seed
mismatch samples at tt.

<!-- results: begin (doc/results.py) -->
Run: the clean-clone CI run (`bash .ci/run` with an empty HOME) on commit d08a4ea, 2026-12-26, 1381 s in all, SIGNOFF PASS on signoff/kaus2d.toml and on the four configurations of kind analog.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Function, typical: worst held-output error against Vin - VCM | at most 1 | 0.0050861 | %FS | tt | 0.0050861 | 0.0050861 | met | every analog leaf extracted, routed sequencer |
| Function, every corner: worst held-output error against Vin - VCM | at most 1 | 0.013171 | %FS | ff_hot | 0.0050861 | 0.013171 | met | every analog leaf extracted, routed sequencer |
| Settling error at the end of a 450 ns hold, 1.6 V differential step (OTA extracted once drawn) | at most 0.05 | 0.00055705 | % | ss_cold | 2.9738e-05 | 0.00055705 | met | every analog leaf extracted |
| Wake-up from power-down to held output within 0.1% of its final value | at most 5 | 2.4571 | us | ff_hot | 2.4561 | 2.4571 | met | every analog leaf extracted, routed sequencer |
| THD, full-scale sine, 64-sample coherent record | at most -60 | -70.753 | dBc | ss_cold | -71.575 | -70.753 | met | every analog leaf extracted |
| Output offset before trim, mean +/- 3 sigma over a fixed-seed mismatch run, typical | at least -20, at most 20 | 9.4894 | mV | tt, 3sigma of 30 samples | -7.3156 | 9.4894 | met | every analog leaf extracted |
| OTA differential loop phase margin in hold (extracted once drawn) | at least 60 | 88.262 | deg | ff_hot | 88.262 | 88.663 | met | every analog leaf extracted |
| CMFB loop phase margin (extracted once drawn) | at least 55 | 89.986 | deg | ff_hot | 89.986 | 90.088 | met | every analog leaf extracted |
| Active analog supply current, sampling at 1 MS/s | at most 700 | 91.968 | uA | tt | 91.968 | 91.968 | met | every analog leaf extracted, routed sequencer |
| Bias start-up to within 1% of its final current | at most 2 | 0.43784 | us | ff_hot | 0.35598 | 0.43784 | met | every analog leaf extracted |
| Model against transistors, 16 DC levels, worst difference as a share of full scale | at most 0.1 | 0.0054459 | %FS | ff_hot | 0.0016794 | 0.0054459 | met | model against the extracted core |
| Sequencer self-checking bench: failed checks | at most 0 | 0 | count | tt | 0 | 0 | met | RTL in Icarus |
| Sequencer reset test: outputs unknown after reset | at most 0 | 0 | count | tt | 0 | 0 | met | RTL in Icarus |
| Sequencer setup slack, worst of slow and fast | at least 0 | 18.349 | ns | tt | 18.349 | 18.349 | met | routed netlist, OpenSTA |
| Sequencer hold slack, worst of slow and fast | at least 0 | 0.1121 | ns | tt | 0.1121 | 0.1121 | met | routed netlist, OpenSTA |
| Sequencer routing violations: detailed-route DRC and antenna | at most 0 | 0 | count | tt | 0 | 0 | met | routed netlist, OpenSTA |
| Power-down analog supply current at 125 C | at most 1 | 0.017389 | uA | ff_hot temp=125 | 0.003979 | 0.017389 | met (stretch) | every analog leaf extracted, routed sequencer |
| Integrated differential output noise, from .noise plus kT/C, by the model | at most 250 | 187.37 | uVrms | ff_hot | 128.87 | 187.37 | met (stretch) | model, parameters from block benches |
| Wake-up from EN at the worst CLK phase (EN just after a CLK fall) to the held output within 0.1 % of its final value | at most 2.5 | 2.4571 | us | ff_hot | 2.4561 | 2.4571 | met | every analog leaf extracted, routed sequencer |
| First hold with READY high within 0.1 % of the last, EN just after and a few ns before a CLK fall | at most 0.1 | 0.00068383 | % | ff_hot | 0.00058046 | 0.00068383 | met | every analog leaf extracted, routed sequencer |
| Active analog supply current at tt, 1 MS/s: the project's goal | at most 100 | 91.968 | uA | tt | 91.968 | 91.968 | met | every analog leaf extracted, routed sequencer |
| Integrated differential output noise by the model: the project's goal at ff_hot | at most 190 | 187.37 | uVrms | ff_hot | 187.37 | 187.37 | met | model, parameters from block benches |
| THD, full-scale differential sine (0.4 V on each input in antiphase), 64-sample coherent record | at most -60 | -78.817 | dBc | ss_cold | -80.94 | -78.817 | met | every analog leaf extracted |
| Differential function at input CMs of 1.1, 1.5 and 1.9 V: worst held-output error against VIN - VINN | at most 1 | 0.023885 | %FS | ff_hot | 0.0077772 | 0.023885 | met | every analog leaf extracted |
| Held output change for a 0.8 V input-CM step at zero difference (1.1 to 1.9 V) | at most 0.1 | 0.002239 | %FS | ff_hot | 0.0013143 | 0.002239 | met | every analog leaf extracted |
| Loop bench operating point: output and summing-node CM within 50 mV of VCM | at most 50 | 8.511 | mV | ff_hot | 2.5737 | 8.511 | met | every analog leaf extracted |
| Power-up from a 10 us AVDD ramp, EN low until AVDD is final: first READY hold within 0.1 % of the last | at most 0.1 | 0.00063197 | % | ff_hot | 0.00045308 | 0.00063197 | met | every analog leaf extracted, routed sequencer |
| Hold phase (ph2 high) at a 1 MHz, 50 % CLK, level shifter included | at least 480 | 489.56 | ns | ff_hot | 489.56 | 490.9 | met | extracted shifter, clock generator, switch network and CMFB |
| ph1e falls before ph1 (bottom-plate sampling) | at least 1, at most 3 | 2.2879 | ns | ff_hot | 1.743 | 2.2879 | met | extracted shifter, clock generator, switch network and CMFB |
| Non-overlap: ph2 rises after ph1 falls | at least 2 | 5.8925 | ns | ss_cold | 5.8925 | 6.8256 | met | extracted shifter, clock generator, switch network and CMFB |
| Non-overlap: ph1 and ph1e rise after ph2 falls | at least 2 | 6.1695 | ns | ss_cold | 6.1695 | 7.0826 | met | extracted shifter, clock generator, switch network and CMFB |
| Input switch S1p on-resistance over 0.7-2.3 V at AVDD 3.0 V | at most 300 | 135.22 | ohm | ff_hot | 104.77 | 135.22 | met | extracted switch network |
| Input switch S1p on-resistance variation over 0.7-2.3 V at AVDD 3.0 V | at most 100 | 61.396 | ohm | ff_hot | 38.687 | 61.396 | met | extracted switch network |
| Model gain error less the core's, least-squares line through the 16 levels | at least -0.003, at most 0.01 | 0.0082434 | pp | ff_hot | 0.0022256 | 0.0082434 | met | model against the extracted core |
| Model output offset less the core's, least-squares line through the 16 levels | at least -0.008, at most 0.008 | -0.0039422 | mV | ss_cold | -0.0039422 | 0.0029139 | met | model against the extracted core |
| Gain error before trim, by the model from the block benches | at least -0.1, at most 0.1 | -0.0042534 | % | ff_hot | -0.0042534 | 0.0028101 | met | model, parameters from block benches |
| Real-number view against the Python model, 16 levels and the wake sequence, worst difference as a share of full scale | at most 0.01 | 1.7347e-14 | %FS | tt | 1.3878e-14 | 1.7347e-14 | met | real-number view against the model, parameters from block benches |
<!-- results: end -->

The power-down row counts AVDD alone. The sequencer and the four DVDD inverters also draw current
from DVDD in power-down, and with that current the power-down current at ff_hot exceeds 1 uA while
CLK runs. In a run of the power bench at ff_hot on commit f568ae3 (every analog leaf extracted,
routed sequencer, CLK running at 1 MHz), the DVDD currents that the bench records average 1.37 uA
over the last 2 us of power-down, against 0.017 uA from AVDD.

The Source column gives what each bench simulates. In every analog bench each analog leaf is the
netlist extracted from its layout, and the kit's standard cells (the core's DVDD inverters and the
routed sequencer's cells) are extracted from the kit's layouts, so signoff's Status column reads
"met" with no schematic left in a bench. The model rows come from the Python model with its
parameters from block benches at the same corner, and the agreement rows compare it with the
extracted core's own 16-level run. The noise figure is an estimate from .noise plus kT/C, because
ngspice has no periodic noise analysis. loop_op_cm, powerup_first_ready, the clock and switch rows,
the model's gain and offset rows, the real-number view's row and the three rows of the differential
input are the project's own. The model's gain and offset rows hold the model to the core's line;
they are met with every leaf drawn since the model measures the switch network's error with its
clocks (section 6).

The active current is 92.0 uA at tt, of which the power bench gives the share of each block below
(the project's budget for each share in the last column). The kit inverters and the CMFB draw no
measurable AVDD current, and the sequencer and the inverters draw 0.36 uA from DVDD.

| block | AVDD current at tt (uA) | budget (uA) |
|---|---|---|
| OTA (12 units) | 65.9 | 66 |
| bias (about 3.9 units) | 21.0 | 22 |
| clock generator and the four level shifters | 5.1 | 8 |
| CMFB, switch network | under 0.01 | - |
| whole IP | 92.0 | 100 (active_current_goal) |

The figures that moved against the CI run of stage 5 (commit fd6fc30, the 20-unit OTA, the 6-unit
bias and the synchroniser on three CLK rises) are given below. Where no run isolated the cause, the
table says so and gives the likely one. Every other row moved by less than 1 % of its margin.

| row | stage 5 (least to greatest) | now | why |
|---|---|---|---|
| function (every corner), %FS | 0.0090-0.0320 | 0.0051-0.0132 | the OTA's gain at 10 Hz in the loop bench rose from 70.0 to 79.2 dB at ff_hot (80.1-81.2 to 83.1-85.1 dB at tt and ss_cold), so the core's gain error fell (section 6) |
| function_diff, %FS | 0.0139-0.0437 | 0.0078-0.0239 | the same |
| settling_error, % | up to 2.3e-4 | up to 5.6e-4 (ss_cold) | a third of the current: the outputs slew at 2 and 4 units of 4.0 uA at ss_cold, and the 1 pF on each output |
| wake, us | 3.956-3.957 | 2.456-2.457 | the synchroniser on the CLK fall and rise (section 3) |
| output_offset, mV | -8.76 / +7.58 | -7.32 / +9.49 | the new sink and load units (2u/7u, 4u/4u) at a third of the current; the 30 samples draw other devices |
| ota_phase_margin and cmfb_phase_margin, deg | 87.7-88.7 | 88.3-90.1 | the 1 pF on each output lowers the OTA's unity gain against its second pole |
| supply_current, uA | 270.3 | 92.0 | the 12-unit OTA and the 4-unit bias at I_U 5.44 uA |
| bias_startup, us | 0.39-0.64 | 0.36-0.44 | the start-up charges VCMREF and VBNC from AVDD (doc/blocks/bias.md) |
| output_noise, uVrms | 144.5-209.3 | 128.9-187.4 | the OTA's noise factor and the 1 pF on each output (section 6) |
| powerup_first_ready, % | up to 2.6e-4 | up to 6.3e-4 | not isolated, likely the slower settling of the first hold at the lower current |
| loop_op_cm, mV | 1.9-7.1 | 2.6-8.5 | not isolated, likely the CMC share of the sinks (2 of 6 units, 4 of 10 before) |
| model rows | see section 6 | | the bands were derived again on the 12-unit OTA (section 6) |

The differential input's rows (function_diff, thd_diff, cm_rejection) run on kaus2d_core with both
inputs through 1 kohm, and full scale is 1.6 V differential.

The differential THD is 8-10 dB below the single-ended one, because the second harmonic of each
input's tracking lag through its 1 kohm source cancels in the difference. In the held values of the
tt runs the second harmonic is at -103.0 dBc differential against -70.4 dBc single-ended (thd
bench), and the third, at -78.2 dBc against -78.9 dBc, is what remains. In hold the OTA's input
common mode sits 12 to 81 mV above VCM at tt (at most 72 mV at ss_cold and 90 mV at ff_hot), and
it rises with the input common mode. The func_diff bench reads it at each held value (ota_cm_mv),
and it does not reach the held difference beyond the cm_rejection figure. The shift is not new
with VINN. Two scratch runs of the core at tt in single-ended use, with VIN at 1.5, 0.7 and 2.3 V,
read it at +24.7, +11.3 and +70.1 mV with the 12-unit S1n, and at +20.8, -0.6 and +75.0 mV with
the 4-unit S1n of commit 822fc66.

The planted fault s1n_units_on_vcm (tests/faults/s1n_units_on_vcm.patch) taps four S1n units onto
VCM instead of VINN, in layout/kaus2d_swnet.py (on the bank's spare track) and in the schematic
alike, so the faulty layout still matches its schematic. Every single-ended bench ties VINN to the
VCM pin's net, so it cannot see that slip. The settle and func benches on a patched copy of commit
be87ee7, when the network was SPICE, read exactly the figures of the unpatched tree at tt
(3.6434e-06 % and 0.015894 %FS). With VINN driven, function_diff reads 36.4-37.6 %FS over the three
corners in the faults check of the CI run, and a faults check on commit be87ee7 read cm_rejection
at 36.7-37.5 %FS, so both rows catch it. Its [[fault]] entry in signoff/kaus2d.toml names
function_diff.

## 5. Drawn blocks

Every analog leaf is drawn in KLayout by a script of its own in layout/, from the kit's PCells with
the layers, vias, track wiring and ties of layout/kit.py. Each drawn block has a configuration of
kind analog, with the kit's DRC deck, LVS against its schematic, capacitance extraction and one
bench on the block itself:

- signoff/kaus2d_amp.toml: the OTA and CMFB in the hold loop, biased by the drawn bias (the locked
  kaus2d_amp limits).
- signoff/kaus2d_bias.toml: the bias alone, its PMOS unit current into a cascoded OTA load unit.
- signoff/kaus2d_swnet.toml: the switch network, the on-resistance of S1p and S1n.
- signoff/kaus2d_clk.toml: the level shifter and clock generator into the drawn switch network and
  CMFB, the four clock rows, also at ff, 125 C, 3.0 V and at ff, -40 C, 3.6 V, the two ends of
  ph1e's lead over ph1.

The last three use the project's own limits files, with the locked three corners. The table below
gives the checks of all four configurations in the CI run of section 4.

| check or row | result |
|---|---|
| drc, kit deck | all six cells, no violation |
| lvs | kaus2d_ota 46 devices and 11 ports match, kaus2d_cmfb 24 and 13, kaus2d_bias 35 and 8, kaus2d_swnet 72 and 15 (62 MOS, four MIMs and four end dummies), kaus2d_clkgen 58 and 10, kaus2d_lsup 8 and 6 |
| area | kaus2d_ota 4499.3 um2 (112.8 x 39.9 um), kaus2d_cmfb 1122.8 um2 (27.2 x 41.3 um), kaus2d_bias 3767.3 um2 (72.2 x 52.2 um), kaus2d_swnet 19194 um2 (131.5 x 145.9 um), kaus2d_clkgen 1910 um2 (65.2 x 29.3 um), kaus2d_lsup 234 um2 (11.0 x 21.2 um) |
| extracted wiring capacitance | kaus2d_ota 279.3 fF, kaus2d_cmfb 77.6 fF, kaus2d_bias 200.7 fF, kaus2d_swnet 336.1 fF, kaus2d_clkgen 186.0 fF, kaus2d_lsup 16.6 fF |
| OTA phase margin in hold, extracted (at least 60 deg) | 88.26 deg worst (ff_hot), 88.26-88.66 deg |
| bias PMOS unit current, bias alone (4 to 20 uA) | 4.03 uA (ss_cold) to 8.19 uA (ff_hot), 5.44 uA at tt |
| S1p and S1n on-resistance, drawn network (at most 300 ohm) | 135.2 ohm worst (ff_hot), 104.8-135.2 ohm |
| clock rows, drawn shifter, generator, network and CMFB, at the three corners and the two ends of ph1e's lead | hold 487.5 ns at the least, t_e 1.30-2.71 ns, both gaps 4.19 ns at the least |
| layout/rules.py (LU.b, wide-metal spacing) | all six cells clean |
| fault ota_no_sink_ties | caught, layout/rules.py reports LU.b for the far sinks |

The unit current's bounds come from the budgets. At 4 uA the slower output still slews 0.4 V into
about 4 pF with 2 I_U within 200 ns of the 450 ns hold, and at 20 uA the OTA (12 units) stays
within 240 uA and the bias (about 4 units) within 80 uA. The unit current sits 0.8 % over its
floor at ss_cold, while the OTA's share sits 0.2 % under its 66 uA budget at tt (section 4). The layouts and their floorplans are described in doc/blocks/ota_cmfb.md,
doc/blocks/bias.md and doc/blocks/switch_clock.md (sections 6 and 7), and their pictures are in
section 10.

The switch network holds C_I and C_F of each half side by side between two end dummies, the
N half mirrored below the P half, with the g wire the same on both halves. Its extraction puts
2.0 fF from each summing node to its x node and 2.0 fF to its own output, in parallel with C_I and
C_F, and 12.6 fF across each open S1 bank (doc/blocks/switch_clock.md, section 7). Drawing the
clock generator widened both non-overlap gaps by 1.7-2.2 ns and shortened the hold by 2.2-2.4 ns
against its schematic, and the delay chain that sets t_e was lengthened for the drawn wiring
(doc/design-notes.md, section 4).

## 6. Model

The model (model/kaus2d/model.py, doc/blocks/model.md) computes the held output from the charge
equations of the S/H, Vout = (G_I (Vin - VCM) + Verr,net(Vin - VCM) + Vos,out) / (1 + 1 / (A(Vout)
beta)) with G_I = C_I / C_F and Vos,out = Vos,ota / beta. Verr,net is the held error that the
switch network and its clocks leave with an ideal amplifier, measured at the 16 levels. The command
bench `model` takes its parameters from block benches of the OTA, the switches, the network with
its clocks and the bias at each corner, never from the run it is compared with, and then runs the
extracted core's own 16-level transient. The figures of the CI run are given below.

| figure | source | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| agreement over 16 levels (%FS, at most 0.1) | model against extracted core | 0.0024 | 0.0017 | 0.0054 |
| gain error (%) | model | +0.0028 | -0.0010 | -0.0043 |
| gain error (%) | extracted core, 16-level fit | -0.0007 | -0.0032 | -0.0125 |
| offset (mV) | model | -0.0232 | -0.0423 | +0.0263 |
| offset (mV) | extracted core, 16-level fit | -0.0223 | -0.0384 | +0.0234 |
| network's error over the 16 levels (mV) | model_net.sp, every leaf extracted | -0.156 to +0.075 | -0.117 to +0.019 | -0.178 to +0.136 |
| OTA DC gain A(0) (dB) | model_ota.sp, extracted OTA | 83.2 | 85.2 | 79.3 |
| settling time to 0.05 % of 1.6 V (ns) | model | 297.7 | 400.3 | 209.5 |
| THD at 29/64 MHz, 0.8 V (dBc) | model | -71.8 | -71.4 | -71.9 |
| THD at 29/64 MHz, 0.8 V (dBc) | thd bench, every leaf extracted | -71.4 | -70.8 | -71.6 |
| output noise, estimate (uVrms) | model | 153.7 | 128.9 | 187.4 |
| of which S2 kT/C on the summing nodes (uVrms) | model | 132.6 | 111.1 | 161.7 |
| of which the OTA in hold, 1 kHz to 1 GHz (uVrms) | model | 77.6 | 65.3 | 94.6 |
| of the OTA: input pair (uVrms) | model | 64.8 | 54.6 | 79.5 |
| of the OTA: folding sinks on VBN and on CMC (uVrms) | model | 29.0, 20.5 | 24.1, 17.1 | 34.9, 24.6 |
| of the OTA: PMOS loads (uVrms) | model | 22.8 | 19.5 | 27.0 |
| of the OTA: NMOS and PMOS cascodes (uVrms) | model | 5.4, 3.6 | 4.3, 2.9 | 6.9, 4.8 |

The OTA's noise is split by device group from ngspice's per-device noise of the same .noise run,
the groups found by the nets on each device's terminals; the tail, the bias cell and the rest add
under 1.1 uVrms. The input pair carries 70 % of the OTA's noise power at every corner, where the
20-unit OTA's pair carried 49 %. The noise goal (noise_goal, at most 190 uVrms at ff_hot) is met at
187.4 uVrms. The sampled kT/C alone is 161.7 uVrms there, so the OTA may add about 97 uVrms, and it
adds 94.6. The model's settling time to 0.05 % comes within 50 ns of the 450 ns read at ss_cold,
because it takes the slew at the mean of the two outputs' currents (2 and 4 units); the settle bench
reads 5.6e-4 % at 450 ns there.

The model's gain error is held to the core's within -0.003 to +0.01 pp (+0.0022 to +0.0082 pp) and
its offset within +/-0.008 mV of the core's (-0.0039 to +0.0029 mV). The bands were derived again
on the 12-unit OTA from the model with one term halved, doubled or reversed at each corner: they
fail every such case but the halved finite-gain term at ss_cold (doc/blocks/model.md, section 4).
The network's error steps by 0.08-0.12 mV between -0.27 and -0.16 V, where S1p's PMOS starts to
carry channel and loads PH1B (doc/design-notes.md, section 5, item 5). The planted fault
swnet_feedback_cap_narrow draws C_F of both halves 0.2 um narrow in layout/kaus2d_swnet.py, with
the schematic following, which raises the held gain by about 0.8 %. It moves the model and the core
together, and is caught by the model's own design bound on the gain error (model_gain_error, at
most 0.1 %) at every corner in the faults check of the CI run (+0.768 to +0.776 %). The earlier
slip, two end dummies joined to each summing node, now moves the gain error by less than its bound
and is caught by noise_goal (244.1 uVrms at ff_hot).

The long records come from the model alone, with the tt parameters of the same run
(`make model-records`, doc/model-records.md). They are listed below and are marked as model figures.

| record | figure | value |
|---|---|---|
| transfer, 1024 levels | gain error, offset | +0.0036 %, -0.022 mV |
| transfer, 1024 levels | INL against the best line, worst | 0.048 LSB (10-bit) |
| transfer, 1024 levels | step error, worst | 972 ppm of one step |
| spectrum, 4096 samples, 10.0 kHz | THD, harmonics 2-10 | -83.6 dBc |
| spectrum, 4096 samples, 497.8 kHz | THD, harmonics 2-10 | -71.0 dBc |
| noise budget | S2 kT/C, OTA in hold, total | 132.6, 77.6, 153.7 uVrms |

The INL, the step error and the THD at 10 kHz come from the network's error, which steps by
0.12 mV at tt between the levels -0.27 and -0.16 V; the model reads it linearly between the 16
measured levels, so the width of that step in the records is the spacing of those levels (0.107 V),
not a measured one. With the S2 charge at VIN = VCM the model read 0.0042 LSB, 58 ppm and
-102.7 dBc (CI run on commit b01bda1).

The model's THD at 29/64 MHz lies within 0.6 dB of the thd bench's at every corner. Almost all of it is
second harmonic, because S1p's PMOS turns on between 1.1 and 1.5 V and the capacitance that the
1 kohm source charges at the VIN pin steps with it. Both the bench and the model read about 2 dB
less distortion with the switch network drawn than with its schematic (-70.8 dBc at ss_cold against
-68.6 dBc). That cause was not isolated by a run. The extracted devices carry pre_layout=0, under
which the kit's hv models drop their own overlap estimate, so less charge at the VIN pin moves with
the input, and the model reads its THD from that pin's measured capacitance too. The thd row is met
with 10.8 dB to spare. The 12-unit OTA left the thd bench at ss_cold at -70.75 dBc, against
-70.76 dBc on the 20-unit OTA (CI run on fd6fc30), where this stage allowed 2 dB of loss.

The real-number view rtl/kaus2d_rnm.sv (doc/blocks/rnm.md) is the model in SystemVerilog with
real-valued pins, for the converter's digital testbench in Icarus. It holds the same equations, the
OTA's measured transfer among them, and gives READY the sequencer's timing. Its parameters come in
as an include file. The command bench `rnm` runs the model's block benches at each corner itself,
hands that corner's parameters to the view in Icarus and to the Python model, and compares the two
over the 16 levels and a wake sequence (the project's row rnm_agreement, at most 0.01 %FS). The
view agrees with the model to rounding at every corner (section 4). Given the tt parameters at
ff_hot instead, it differs from the model there by 0.0085 %FS, under the row's 0.01 %FS, so the row
does not tell a tt file at another corner (doc/blocks/rnm.md, section 8). The file handed
to the converter, rtl/kaus2d_rnm_tt.svh, holds the tt parameters only and is written by
`make rnm-params`, which names its run in the file's header.

## 7. Sequencer

The sequencer (rtl/kaus2d_seq.sv, doc/blocks/sequencer.md) is taken through the stock OpenROAD flow
for ihp-sg13g2 by flow/run.sh, routed, with CORNERS = slow fast (the kit's slow 1.08 V 125 C and
fast 1.32 V -40 C Liberty) and a 5 % derate on cells and nets, early and late. The command bench
`flow` times the routed database with its extracted parasitics, one corner at a time. Its figures
in the CI run are given below.

| figure | slow | fast | row |
|---|---|---|---|
| setup slack (ns), recovery of the en bound included | 18.349 | 18.928 | at least 0, worst 18.349 |
| hold slack (ns) | 0.411 | 0.112 | at least 0, worst 0.112 |

Every flop-to-flop path of the synchroniser is half a period, from a CLK fall to a CLK rise or the
reverse, and the flow added two hold delay cells, on the sen and ready outputs. The routed block
holds 24 standard cells (354 um2) and 2506 fill cells in a die of 140 x 140 um, with no
detailed-route DRC or antenna violation (the row allows none).

The whole-circuit benches simulate the flow's final gate netlist as the kit's transistor netlists
of its cells. Every cell of that netlist (sg13g2_dfrbpq_1, buf_1, buf_4, dlygate4sd3_1, inv_1,
and2_1, tiehi) has a transistor netlist in the kit. The fill cells are physical only and do
not appear in the final netlist. The self-checking testbench and the reset test run on the RTL in
Icarus, and the planted fault seq_release_early (the release taken from the first synchroniser flop,
half a period early) fails the logic bench.

## 8. Mismatch, sweep and crossings

Outside CI, the offset bench was run at 200 mismatch samples with every analog leaf extracted
(`make mismatch`, seed 20261, on commit c386521, the design of the CI run), with a mean of
+0.18 mV, a sigma of 2.53 mV and 3 sigma about the mean of -7.41/+7.77 mV, within the design's aim
of 15 mV and the row's 20 mV. The 30 samples of the CI run read a mean of +1.09 mV, a sigma of
2.80 mV and -7.32/+9.49 mV. On the 20-unit OTA (commit f7e62e4) the 200 samples read a mean of
-0.16 mV, a sigma of 2.71 mV and -8.29/+7.97 mV, so the 12-unit OTA at a third of the current
leaves the spread where it was. The split of the spread by device group (`make offset-split`,
doc/blocks/ota_cmfb.md, section 5) runs on the schematics and describes the 20-unit OTA of commit
ac5aa13; it was not run again on this design.

The function bench is swept at tt over a 5 x 5 grid of AVDD (3.0 to 3.6 V) and temperature (-40 to
125 C), with DVDD scaled and three copies of each point with other CLK edges and starts
(`make sweep`, doc/sweep.md). The whole sweep, on commit 5b1fa95 with the OTA, CMFB and bias
extracted and the edge corners of section 9, ran 75 runs and 1125 CLK rises with no stop, and every
run meets the function row at 0.0142 to 0.0350 %FS. An earlier part of the sweep without the edge
corners, on commit 186b29a, stopped once in 362 CLK rises ("Timestep too small" during a CLK fall),
a rate at which 1125 rises would give about three stops. The stops are Newton iterations that
diverge to overflow when ngspice steps across the threshold of the sequencer's input buffers
(doc/sweep.md, section 3).

The crossings of the ranges (`make crossings`, doc/crossings.md) were run on commit c386521, the
design of the CI run, at all seven corners with every analog leaf extracted, and the wake bench,
added to them in commit 51b8b1e, on the same design. Every row is met at every corner: OTA phase margin 88.26-88.66 deg, CMFB phase margin
89.99-90.09 deg, S1p on-resistance at most 135.2 ohm, ph1e's lead 1.49-2.71 ns, both gaps 4.89 ns at
the least, the hold at least 487.5 ns, settling at most 5.6e-4 %, the wake time 2.455-2.460 us and
the first READY hold within 0.0040 % of the last. The bias start-up reads 0.36-0.44 us at the three
locked corners and 0.65-0.74 us at the four crossings (0.74 us at x_ff_hot_3v0), over the project's
0.45 us budget. That budget is open in signoff/pending (section 11). The first READY hold, which
the budget serves, is met at every crossing, because the first hold starts at least 1.0 us after
EN. The sweep was not run again on this design.

## 9. Benches and run times

Every bench is a plain ngspice deck (benches/) or a command, run by `signoff run` at each corner.
CLK and EN are sources with 2 ns edges through 100 ohm, VIN comes through 1 kohm and VCM
(1.50 V) through 100 ohm, and each output drives a 2 pF cap_cmim. Supplies, VCM and VIN ramp up from
0 V in the first 0.1 us, so each transient starts from the all-off state. Held values are read
450 ns after each ph2 rising edge. The benches and their figures are listed below.

In ngspice, a whole-circuit transient must step through every CLK and EN edge at 0.25 ns or less.
The benches take their CLK, CLKA, EN and SEN sources from benches/edges.spice, which gives each
2 ns edge a PWL corner at every eighth of its rise or fall. A user's deck can do the same, or set a
maximum step of 0.25 ns at about 2.5 times the run time.
Without it, ngspice lets its step grow along the linear start of an edge and can then step across
the threshold of the sequencer's input buffers in one step of several hundred ps. The kit's PSP
models limit no voltage, so the Newton iteration of such a step can run to overflow, and the run
stops with "Timestep too small" at whichever node comes first in ngspice's list (doc/sweep.md).

| bench | circuit and stimulus | figure |
|---|---|---|
| func | kaus2d, EN at 0.2 us, 9 levels over full scale in an order that alternates sign, VIN changing mid-hold | worst abs(Vdiff - (VIN - VCM)) / 1.6 V over the holds with READY high, and the worst output CM |
| settle | kaus2d_core with bench controls, VIN alternating VCM -/+ 0.8 V, one hold of each sign stretched to 5.2 us | abs(V(ph2 + 450 ns) - V(ph2 + 5 us)) in one stretched hold / 1.6 V, worse sign |
| wake | kaus2d after 10 us off, VIN = VCM + 0.7 V, two runs: EN 5 ns after a CLK fall and 5 ns before one | EN rise to the first read from which every held value is within 0.1 % of the last, the worse run; the first READY hold against the last in each run |
| powerup | kaus2d, AVDD ramp of 10 us with EN low, EN 5 ns after a CLK rise once AVDD is final | first READY hold against the last |
| thd | kaus2d_core, 0.8 V sine at 29/64 MHz, 64 samples after the first | THD of harmonics 2-10 at their aliased bins |
| func_diff | kaus2d_core with bench controls, VIN and VINN in antiphase, 5 levels of VIN - VINN at input CMs of 1.5, 1.1 and 1.9 V, the 1.1 V and 1.9 V zero-difference holds one after the other | worst abs(Vdiff - (VIN - VINN)) / 1.6 V, and the held change over that 0.8 V CM step |
| thd_diff | kaus2d_core, 0.4 V sine at 29/64 MHz on each input in antiphase, 64 samples after the first | THD of harmonics 2-10 at their aliased bins |
| offset | kaus2d_core, VIN = VCM, controls released at 1.5 us, one mismatch sample a run | mean of 4 held values |
| loop | OTA, CMFB and bias in hold, loop broken at the outputs (Tian), both CMFB phase states | DM and CM phase margins, loop gain, UGF and the operating point's CM |
| power | kaus2d, sampling after wake-up, then EN low with CLK running, VIN a DC level; the blocks placed at the top level, each on its own supply source | AVDD current over 4 periods, by block, and over the last 2 us of power-down |
| startup | kaus2d_bias loaded by the OTA and CMFB, PD release and a 10 us supply ramp | time to 1 % of the final bias current, from release or from AVDD final |
| clk | level shifter and clock generator into the switch network and the CMFB, with the core's wire estimates | hold width, ph1e lead and the two non-overlap gaps in the third period |
| tg_ron | the switch network with ph1 and ph2 on, a DC current from VIN through S1p, S4 and S1n to VINN, swept over 0.7-2.3 V at AVDD 3.0 V | on-resistance of S1p and S1n from the probed xp and xn, and its variation |
| model | block benches of the OTA, switches and bias, the switch network with its clocks and an ideal amplifier at 16 levels, and the core's 16-level transient (command) | model agreement, gain error and offset against the core's, settling, noise |
| rnm | the model's block benches, then the real-number view in Icarus against the Python model over the 16 levels and a wake sequence (command) | worst difference as a share of full scale |
| logic | sequencer RTL in Icarus, self-checking testbench and reset test (command) | failed checks and unknown outputs |
| flow | routed sequencer, OpenSTA at slow and fast with the 5 % derate (command) | setup and hold slack, route DRC and antenna violations |

The run time of each bench in the CI run of section 4 is given below, as the wall time of one run
from its deck to its log while signoff runs several at once.

<!-- run times: begin (doc/results.py) -->
The run times below are generated by doc/results.py from the logs of that run. The spec check took 806 s in all.

| bench | analysis | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| func | transient, 14.6 us | 114 s | 133 s | 109 s |
| settle | transient, 15.8 us | 25 s | 30 s | 24 s |
| wake | transient, 20.6 us | 221 s | 250 s | 220 s |
| thd | transient, 67.0 us | 286 s | 335 s | 274 s |
| func_diff | transient, 17.6 us | 76 s | 94 s | 76 s |
| thd_diff | transient, 67.0 us | 309 s | 330 s | 271 s |
| offset (mismatch samples) | transient, 6.6 us | 25-31 s each, 30 runs | - | - |
| loop | operating point + AC | 7 s | 7 s | 6 s |
| power | transient, 14.3 us | 127 s | - | - |
| power (temp_125) | transient, 14.3 us | 126 s | 128 s | 127 s |
| startup | transient, 14 us | 11 s | 12 s | 11 s |
| powerup | transient, 18.6 us | 137 s | 158 s | 129 s |
| logic | command | under 1 s | - | - |
| clk | transient, 7.5 us | 21 s | 21 s | 19 s |
| tg_ron | DC sweep | under 1 s | under 1 s | under 1 s |
| flow | command | under 1 s | - | - |
| model | command | 170 s | 178 s | 164 s |
| rnm | command | 54 s | 55 s | 51 s |
<!-- run times: end -->

The whole CI run of section 4 took 1381 s on 8 cores, within the 30 minutes of the specification,
with the spec check of signoff/kaus2d.toml at 806 s and its five planted faults at 471 s, run one
after another. The four configurations of kind analog take under a minute together. Against the
CI run on commit fd6fc30 (1415 s, spec check 983 s, four faults 323 s), thd, thd_diff, func,
func_diff, settle and offset step at most 20 ns and wake at most 10 ns, where every transient
stepped at most 2 ns (its print step) before, and each figure was shown to move by less than 5 % of
its margin (doc/design-notes.md, section 1). Those benches take 25 to 60 % less time. The wake
bench runs twice for its two EN phases, and the faults check holds a fifth fault. The model
bench's decks, powerup and power keep the 2 ns step. The run times include the machine's load (up
to eight runs at once) and are not a measure of the netlists alone.

## 10. Plots

The plots below are generated by doc/plots.py from the waveforms of the CI run of section 4
(`make docs`). func.png holds the held error against the ideal VIN - VCM at each level of the func
bench, one curve a corner, so its slope is the gain error. thd.png is the spectrum of the 64 held
values of the thd bench at tt, with harmonics 2 to 10 marked at the bins into which they alias.
func_diff.png is the held output of the func_diff bench at tt against VIN - VINN at the three
input CMs, with its error beside it.
settle.png is the output through the worse of the two stretched holds of the settle bench and its
distance from the value 5 us into that hold. wake.png shows EN, READY and the output of the wake
bench, with the wake time marked. loop.png is the gain and phase of the hold loop in the loop bench,
differential and common mode in both CMFB phase states, with each unity-gain frequency and margin.

![func](plots/func.png)
![func_diff](plots/func_diff.png)
![thd](plots/thd.png)
![settle](plots/settle.png)
![wake](plots/wake.png)
![loop](plots/loop.png)

The six drawn cells are pictured by layout/plot.py from the GDS of `make layout`
(`make layout-plots`): the OTA (112.8 x 39.9 um), the CMFB (27.2 x 41.3 um), the bias
(72.2 x 52.2 um), the switch network (131.5 x 145.9 um), the clock generator (65.2 x 29.3 um) and
the level shifter (11.0 x 21.2 um).

![kaus2d_ota](plots/kaus2d_ota.png)
![kaus2d_cmfb](plots/kaus2d_cmfb.png)
![kaus2d_bias](plots/kaus2d_bias.png)
![kaus2d_swnet](plots/kaus2d_swnet.png)
![kaus2d_clkgen](plots/kaus2d_clkgen.png)
![kaus2d_lsup](plots/kaus2d_lsup.png)

## 11. Open items

The list below is generated by doc/results.py from signoff/pending (`make docs`).

<!-- open items: begin (doc/results.py) -->
When this section was generated, signoff/pending held the item below, which `make test` still runs and prints, with its reason.

| item | reason |
|---|---|
| bias_startup_budget | bias start-up to 1 % reads 0.65-0.74 us at the four crossings of `make crossings` (0.74 us at x_ff_hot_3v0: ff, 125 C, 3.0 V) against the 0.45 us budget of this stage, met at the three locked corners (0.36-0.44 us in the CI run on d08a4ea); the first READY hold, which the budget serves, is met at every crossing (at most 0.0040 % against 0.1 %); no design attempt at the crossings yet |
<!-- open items: end -->

`signoff run --release signoff/kaus2d.toml` ended in SIGNOFF PASS on commit 77a46b5, which holds
the design and benches of the CI run and of the final commit (35 of 35 items, 5 of 5 faults, the
lock compared), and `signoff run --release` ended in SIGNOFF PASS on signoff/kaus2d_amp.toml,
signoff/kaus2d_bias.toml, signoff/kaus2d_swnet.toml and signoff/kaus2d_clk.toml on commit 51b8b1e,
the same design. The open item above is no row of a configuration, so it does not hold a release
run open.
