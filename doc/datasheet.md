# kaus2d — datasheet

Single-ended to differential sample-and-hold on IHP SG13G2, the front end of a 10-bit housekeeping ADC
at 1 MS/s. Bottom-plate sampling with C_I = C_F = 1 pF; in hold the two input capacitors are shorted, so
the OTA's input common mode stays at VCM and the single-ended sample appears differentially at the
output with a gain of one.

Status: stage 2 of the plan. The OTA and its CMFB are drawn in KLayout, clean in DRC and LVS, and
every bench simulates them as their extracted netlists (capacitance only). The other blocks are
transistor schematics (xschem leaf cells, SPICE above them) with estimated wire loads and MIM
bottom-plate parasitics, and the Python model of the S/H is not built. Note that signoff's table
below says "met on the schematic" for every row, because each of its benches holds at least one
block that is not drawn; the OTA and CMFB in those runs are extracted all the same.

## Pins

| pin | level | function |
|---|---|---|
| VIN | analog, 0.70-2.30 V | single-ended input, sampled while CLK is high (through the 1 kohm source of the benches) |
| VCM | analog, 1.50 V | common-mode reference from outside the IP (fixed, not supply-tracking) |
| OUTP, OUTN | analog | held differential output, OUTP - OUTN = VIN - VCM, each VCM +/- 0.4 V; load 2 pF each |
| CLK | DVDD logic | 1 MHz, 50 %: high = sample, low = hold |
| EN | DVDD logic | high = active; low = power-down (asynchronous) |
| READY | DVDD logic | rises at the CLK fall after release: every hold that starts with READY high is valid |
| AVDD | 3.0-3.6 V | analog supply (sg13_hv MOS) |
| DVDD | 1.08-1.32 V | sequencer supply (sg13g2_stdcell) |
| VSS | 0 V | ground |

Operating rule: **keep EN low until AVDD and DVDD are both in range.** The sequencer counts CLK
periods from EN, not the bias: with EN high during an AVDD ramp, READY could rise before the bias has
settled (second review, case 2R1). The `powerup` bench follows this rule from a 10 us AVDD ramp.

Timing: the sample is taken when ph1e falls (1-3 ns before ph1), at the CLK fall; the held value is
valid from 450 ns after the hold begins until the next CLK rise. Wake-up: EN is synchronised on two
CLK rises, a third CLK rise releases the sampling switches and the CMFB preset (the bias has had at
least two CLK periods), READY rises at the following CLK fall; the first read is 450 ns later.

## Results

<!-- results: begin (doc/results.py) -->
Run: the clean-clone CI run (`bash .ci/run`, which runs `signoff run` on signoff/kaus2d.toml and signoff/kaus2d_amp.toml) on commit e966973, 2026-12-25 (verdict SIGNOFF OPEN on both: every binding row met; the model and flow rows are not built). The OTA and CMFB are extracted from their layouts in every bench; the other blocks are schematics, so signoff labels each row 'met on the schematic'. No figure is from a model.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Function, typical: worst held-output error against Vin - VCM | at most 1 | 0.016324 | %FS | tt | 0.016324 | 0.016324 | met on the schematic |
| Function, every corner: worst held-output error against Vin - VCM | at most 1 | 0.045441 | %FS | ff_hot | 0.01331 | 0.045441 | met on the schematic |
| Settling error at the end of a 450 ns hold, 1.6 V differential step (OTA extracted once drawn) | at most 0.05 | 0.0002444 | % | ff_hot | 6.794e-07 | 0.0002444 | met on the schematic |
| Wake-up from power-down to held output within 0.1% of its final value | at most 5 | 3.9547 | us | ff_hot | 3.9538 | 3.9547 | met on the schematic |
| THD, full-scale sine, 64-sample coherent record | at most -60 | -68.629 | dBc | ss_cold | -70.039 | -68.629 | met on the schematic |
| Output offset before trim, mean +/- 3 sigma over a fixed-seed mismatch run, typical | at least -20, at most 20 | 9.923 | mV | tt, 3sigma of 30 samples | -9.1834 | 9.923 | met on the schematic |
| OTA differential loop phase margin in hold (extracted once drawn) | at least 60 | 87.74 | deg | ff_hot | 87.74 | 88.378 | met on the schematic |
| CMFB loop phase margin (extracted once drawn) | at least 55 | 87.964 | deg | ff_hot | 87.964 | 88.693 | met on the schematic |
| Active analog supply current, sampling at 1 MS/s | at most 700 | 269.25 | uA | tt | 269.25 | 269.25 | met on the schematic |
| Bias start-up to within 1% of its final current | at most 2 | 0.63867 | us | ss_cold | 0.39022 | 0.63867 | met on the schematic |
| Model against transistors, 16 DC levels, worst difference as a share of full scale | at most 0.1 |  | %FS |  |  |  | not measured |
| Sequencer self-checking bench: failed checks | at most 0 | 0 | count | tt | 0 | 0 | met |
| Sequencer reset test: outputs unknown after reset | at most 0 | 0 | count | tt | 0 | 0 | met |
| Sequencer setup slack, worst of slow and fast | at least 0 |  | ns |  |  |  | not measured |
| Sequencer hold slack, worst of slow and fast | at least 0 |  | ns |  |  |  | not measured |
| Sequencer routing violations: detailed-route DRC and antenna | at most 0 |  | count |  |  |  | not measured |
| Power-down analog supply current at 125 C | at most 1 | 0.018348 | uA | ff_hot temp=125 | 0.0039697 | 0.018348 | met on the schematic (stretch) |
| Integrated differential output noise, from .noise plus kT/C, by the model | at most 250 |  | uVrms |  |  |  | not measured (stretch) |
| Loop bench operating point: output and summing-node CM within 50 mV of VCM (review R3) | at most 50 | 7.0601 | mV | tt | 1.8524 | 7.0601 | met on the schematic |
| Power-up from a 10 us AVDD ramp, EN low until AVDD is final: first READY hold within 0.1 % of the last | at most 0.1 | 0.00010385 | % | ff_hot | 6.8855e-06 | 0.00010385 | met on the schematic |
| Hold phase (ph2 high) at a 1 MHz, 50 % CLK, level shifter included | at least 480 | 491.7 | ns | ff_hot | 491.7 | 492.96 | met on the schematic |
| ph1e falls before ph1 (bottom-plate sampling) | at least 1, at most 3 | 2.3983 | ns | ff_hot | 1.8135 | 2.3983 | met on the schematic |
| Non-overlap: ph2 rises after ph1 falls | at least 2 | 4.188 | ns | ss_cold | 4.188 | 4.9639 | met on the schematic |
| Non-overlap: ph1 and ph1e rise after ph2 falls | at least 2 | 4.1754 | ns | ss_cold | 4.1754 | 4.9753 | met on the schematic |
| Input switch S1p on-resistance over 0.7-2.3 V at AVDD 3.0 V | at most 300 | 135.23 | ohm | ff_hot | 104.77 | 135.23 | met on the schematic |
| Input switch S1p on-resistance variation over 0.7-2.3 V at AVDD 3.0 V | at most 100 | 61.485 | ohm | ff_hot | 38.641 | 61.485 | met on the schematic |
<!-- results: end -->

Corners (locked): tt = tt, 3.3 V, 27 C, DVDD 1.2 V; ss_cold = ss, 3.0 V, -40 C, rppd and MIM wcs, DVDD
1.08 V; ff_hot = ff, 3.6 V, 125 C, rppd and MIM bcs, DVDD 1.32 V. The output offset is 3 sigma about
the mean of 30 fixed-seed mismatch samples at tt. `powerup_first_ready` and `loop_op_cm` are the
project's own rows (second review 2R1, first review R3).

## Drawn OTA and CMFB

The OTA and CMFB are checked alone by `signoff run signoff/kaus2d_amp.toml` (kind analog): the
kit's DRC deck, LVS against the schematics, capacitance extraction and the hold loop with both cells
extracted and biased by the bias block's schematic. The table below gives the figures of that run
in the clean-clone CI run named above. The planted fault ota_no_sink_ties (the OTA script
without the sinks' substrate-tie row) is caught by layout/rules.py, which reports LU.b.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA differential loop phase margin in hold, extracted OTA and CMFB | at least 60 | 87.74 | deg | ff_hot | 87.74 | 88.378 | met on the schematic |

| check | result |
|---|---|
| drc, kit deck | kaus2d_ota and kaus2d_cmfb: no violation |
| lvs | kaus2d_ota: 74 devices and 11 ports match; kaus2d_cmfb: 24 devices and 13 ports match |
| area | kaus2d_ota 4634.4 um2, kaus2d_cmfb 1122.8 um2 |
| layout/rules.py (LU.b, wide-metal spacing) | both cells clean |
| fault ota_no_sink_ties | caught (1 of 1) |

signoff keeps the OTA phase-margin row of this configuration open, because the loop deck also holds
the bias block, which is not drawn; the figure itself is met at every corner. It stands in
signoff/pending with a reason that starts with 'tool:'.

## Mismatch and supply sweep

Outside CI, the offset bench was run at 200 mismatch samples with the OTA and CMFB extracted
(`make mismatch`, seed 20261, commit ac5aa13): mean -0.09 mV, sigma 2.65 mV, 3 sigma about the mean
-8.02/+7.85 mV. The split of the spread by device group, and the 30-sample runs on the schematics
and on the extracted core, are in doc/blocks/ota_cmfb.md (section 5).

The function bench was run at tt over AVDD 3.0 to 3.6 V and -40 to 125 C, with DVDD scaled
(`make sweep`, doc/sweep.md), with the OTA and CMFB extracted. Of its 16 points, 14 finish and meet
the function row (0.015 to 0.035 %FS). Two abort with "Timestep too small" at node clk during a CLK
rise (3.0 V at -40 C, 3.6 V at 0 C). The cause is not found, so a user's own simulation at such a
point can stop in the same way; both points stand in signoff/pending.

The crossings of the ranges (`make crossings`, doc/crossings.md) meet every row at all seven
corners with the OTA and CMFB extracted.

## Plots

The plots are generated by doc/plots.py from the waveforms of one run, at tt and, for func, at
every corner that the run holds. `make docs` makes them again together with the tables above. The
set below comes from `signoff sim signoff/kaus2d.toml func settle thd wake loop` at the three
corners, on the working tree after commit c6080e2, with the OTA and CMFB extracted and the
sequencer as its routed netlist. The settle, thd and loop figures of that run equal those of the CI
run named above. The func and wake figures differ from them in the fourth or fifth digit (func at
tt 0.016320 against 0.016324 %FS), because that CI run simulated the Yosys-mapped sequencer.
- `plots/func.png`: the held error against the ideal VIN - VCM at each level of the func bench, one
  curve a corner. The slope is the gain error.
- `plots/thd.png`: the spectrum of the 64 held values of the thd bench, with harmonics 2 to 10
  marked at the bins into which they alias.
- `plots/settle.png`: the output through the worse of the two stretched holds of the settle bench,
  and its distance from the value 5 us into that hold.
- `plots/wake.png`: EN, READY and the output of the wake bench, with the wake time marked from the
  rise of EN.
- `plots/loop.png`: gain and phase of the hold loop in the loop bench, differential and common mode
  (in both CMFB phase states), each with its unity-gain frequency and phase margin.

![func](plots/func.png)
![thd](plots/thd.png)
![settle](plots/settle.png)
![wake](plots/wake.png)
![loop](plots/loop.png)

The drawn OTA (110.7 x 41.9 um) and CMFB (27.2 x 41.3 um), written by layout/plot.py from the GDS
of `make layout` (`make layout-plots`). Their floorplans are described in doc/blocks/ota_cmfb.md.

![kaus2d_ota](plots/kaus2d_ota.png)
![kaus2d_cmfb](plots/kaus2d_cmfb.png)

## Benches and their run times

Each bench's run time in the CI run named above (wall time of one run, from its deck to its log,
with signoff running the runs in parallel on 8 cores, so each is slower than it would be alone).
The OTA and CMFB are extracted in every bench. CI aims at 30 minutes in all (review finding R9).

<!-- run times: begin (doc/results.py) -->
The run times below are generated by doc/results.py from the logs of that run. The spec check took 463 s in all.

| bench | analysis | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| func | transient, 14.6 us | 132 s | 142 s | 126 s |
| settle | transient, 15.8 us | 48 s | 53 s | 46 s |
| wake | transient, 20.6 us | 112 s | 128 s | 108 s |
| thd | transient, 67.0 us | 325 s | 346 s | 309 s |
| offset (mismatch samples) | transient, 6.6 us | 24-38 s each, 30 runs | - | - |
| loop | operating point + AC | 6 s | 7 s | 5 s |
| power | transient, 14.3 us | 71 s | - | - |
| power (temp_125) | transient, 14.3 us | 71 s | 73 s | 75 s |
| startup | transient, 14 us | 9 s | 9 s | 9 s |
| powerup | transient, 18.6 us | 78 s | 83 s | 71 s |
| logic | command | under 1 s | - | - |
| clk | transient, 7.5 us | 15 s | 15 s | 14 s |
| tg_ron | DC sweep | under 1 s | under 1 s | under 1 s |
<!-- run times: end -->

## Not built yet

The Python model (gain error, offset, settling, distortion, noise) and its rows (model agreement,
output noise), with its planted fault, and the sequencer's OpenROAD flow and slack rows. Both stand
in `signoff/pending`. The bias block, switches, level shifter and clock generator are not drawn.
