# kaus2d — single-ended to differential sample-and-hold, IHP SG13G2

kaus2d is the front end of the 10-bit differential housekeeping ADC of a power-management chip. It
samples a single-ended, divided-down rail at 1 MS/s and holds it as a differential voltage for the
converter. It uses bottom-plate sampling with C_I = C_F = 1 pF, and in hold the two input capacitors
are shorted together, so the OTA's input common mode stays at VCM while the single-ended sample
appears differentially at the output with a gain of one (VIN = VCM +/- 0.8 V gives +/- 0.8 V
differential). A second input, VINN, is sampled onto the other input capacitor, so the IP also takes
a differential input (OUTP - OUTN = VIN - VINN, with each input inside 0.70-2.30 V), and VINN is
tied to VCM for single-ended use. AVDD is 3.0-3.6 V for the sg13_hv MOS, DVDD 1.08-1.32 V for the
wake-up sequencer on sg13g2_stdcell, and the temperature range is -40 to 125 C.

```
            1k          S1p(ph1)  xp  C_Ip 1p  gp       C_Fp 1p
 VIN  o--/\/\--+------------o/o----+---||---+--+-----||-----+---- OUTP --|| 2p
                                   |        |  |  +-----+   |
                              S4(ph2)   S2(ph1e)  +-|-   +|--+
            1k          S1n(ph1)   |      to VCM    | OTA |       S3(ph1): OUTP-OUTN short
 VINN o--/\/\--+------------o/o----+---||---+--+-|+   -|--+       CMFB (SC) on OUTP/OUTN -> CMC
                                  xn  C_In 1p  gn  +-----+   |
                                                +-----||-----+---- OUTN --|| 2p
 VCM  o--/\/\---- S2, CMFB (VINN is tied to this net for single-ended use)
      100 ohm
 CLK, EN -> kaus2d_seq (DVDD) -> level shifters -> 3-phase clock generator; bias (beta multiplier)
```

## 1. Blocks

The design is held in the files below. doc/datasheet.md is the datasheet, and doc/blocks/ holds a
document for each block.

| block | file | form |
|---|---|---|
| folded-cascode OTA | xschem/kaus2d_ota.sch, layout/kaus2d_ota.py | schematic, drawn and extracted |
| switched-capacitor CMFB | xschem/kaus2d_cmfb.sch, layout/kaus2d_cmfb.py | schematic, drawn and extracted |
| beta-multiplier bias | xschem/kaus2d_bias.sch, layout/kaus2d_bias.py | schematic, drawn and extracted |
| switch network (transmission gates, C_I, C_F) | xschem/kaus2d_swnet.sch, layout/kaus2d_swnet.py | schematic, drawn and extracted |
| level shifter, clock generator | xschem/kaus2d_lsup.sch, kaus2d_clkgen.sch, layout/kaus2d_lsup.py, kaus2d_clkgen.py | schematics, drawn and extracted |
| core, top | spice/kaus2d_core.spice, kaus2d.spice | SPICE, with estimated loads of the wires between blocks |
| wake-up sequencer | rtl/kaus2d_seq.sv, flow/ | SystemVerilog, routed by the stock OpenROAD flow |
| model | model/kaus2d/model.py | Python |
| real-number view | rtl/kaus2d_rnm.sv | SystemVerilog with real ports, for the converter's digital bench |

## 2. Results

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

Each row's source is given in section 4 of doc/datasheet.md. The whole-circuit benches simulate
every analog leaf (OTA, CMFB, bias, switch network, level shifter and clock generator) extracted
from its layout, with estimated loads on the wires between the blocks, and the sequencer as the
kit's transistor netlists of its routed cells. The model rows come from the Python model with
parameters from block benches at the same corner, the logic rows from the RTL in Icarus and the
flow rows from the routed sequencer.

## 3. Use

Two commands do their own set-up on a fresh machine of this kind. The EDA tools and the IHP kit are
part of the machine's image, and the Python packages of requirements.txt come from PyPI.

    bash .ci/run demo     # the whole S/H at tt, single-ended and differential: a table of held samples
    bash .ci/run          # the tests: build, pytest, then the sign-off (`make test`)

The demo prints, for each held sample of the func bench (single-ended, VINN tied to VCM) and the
func_diff bench (differential, at input CMs of 1.1, 1.5 and 1.9 V), the input VIN - VINN, the held
OUTP - OUTN and their difference, and draws both transfers in build/demo/demo.png.

`make` builds the netlists, the GDS of the drawn cells and the routed sequencer, and
`make sim BENCH=func CORNER=tt` runs one bench at one corner. The targets below run outside CI, and
their results are recorded in doc/.

| target | what it runs |
|---|---|
| `make flow` | the sequencer through the stock OpenROAD flow for ihp-sg13g2, and the SPICE of its routed netlist |
| `make layout`, `make layout-plots` | the KLayout scripts of the six drawn cells, and their pictures in doc/plots/ |
| `make docs RUN=... RUN_NAME=...` | the datasheet's results table, run times and plots, from one sign-off run |
| `make model-params`, `make model-records` | the model bench at tt, and the model's long records in doc/model-records.md |
| `make crossings` | each block's shortest bench at the crossings of the ranges (doc/crossings.md) |
| `make sweep` | the function bench at tt over a 5 x 5 grid of AVDD 3.0-3.6 V and -40 to 125 C, three CLK copies a point (doc/sweep.md) |
| `make mismatch` | the offset bench at 200 mismatch samples with its own seed |
| `make offset-split` | the offset bench with mismatch on one device group at a time |
| `make amp-schematic` | the OTA's open-loop bench and the hold loop on the schematics |
| `make rnm-params` | the rnm bench at tt, and rtl/kaus2d_rnm_tt.svh, the real-number view's parameters for the converter's bench |

layout/rules.py checks two of the kit's layout rules (the LU.b tie distance and the wide-metal
spacings) on the six drawn cells, and `make test` runs it.

crossings/ and sweep/ both hold runs made outside CI, each with its configuration and the script
that writes its record. They are kept apart because they answer different questions and are
generated differently. The crossings run each block's shortest bench at the seven corners where the
ranges cross (doc/crossings.md). The sweep runs the whole circuit at 75 generated points inside the
ranges (sweep/grid.py writes its configuration) and records every CLK rise that stopped a run
(doc/sweep.md).

## 4. Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). CI runs
`signoff run` whole on each configuration in signoff/: kaus2d.toml (the whole S/H over corners and
mismatch, with the model, the real-number view, the logic and the flow), and one of kind analog,
with DRC, LVS and extraction, for each drawn block: kaus2d_amp.toml (the OTA and CMFB in the hold
loop with the bias), kaus2d_bias.toml (the bias alone), kaus2d_swnet.toml (the switch network's
input switches) and kaus2d_clk.toml (the shifter and clock generator into the switch network and
CMFB). The last line of each run is its verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, the list of what is not met or not built yet, each with its reason.
