# kaus2d real-number view

rtl/kaus2d_rnm.sv is a behavioural SystemVerilog model of kaus2d with real-valued analog pins, for
the converter's digital testbench in Icarus (`iverilog -g2012`). It computes the held output from
the equations of the Python model (doc/blocks/model.md) with parameters taken from the model's
block benches, and it gives READY and power-down the timing of the wake-up sequencer. The view is
not synthesisable and holds no product logic. The sequencer itself is rtl/kaus2d_seq.sv.

## 1. Pins and parameters

The view has the pins of the kaus2d top cell listed below. The supplies AVDD, DVDD and VSS are
left out, because the view draws no current and has no supply range.

| pin | type | direction | function |
|---|---|---|---|
| vin | real | in | input, V |
| vinn | real | in | second input, tied to vcm for single-ended use, V |
| vcm | real | in | common-mode reference, V |
| outp | real | out | vcm + Vout / 2, V |
| outn | real | out | vcm - Vout / 2, V |
| clk | logic | in | CLK, 1 MHz, 50 % duty cycle |
| en | logic | in | enable, low for power-down |
| ready | logic | out | output valid |

The module parameters and the compile-time macro below select the timing and the parameter file.

| name | default | meaning |
|---|---|---|
| WAIT_CYCLES | 0 | extra bias wait in CLK periods, as in kaus2d_seq |
| READ_DELAY_NS | 450.0 | time from the start of a hold to the update of the outputs, ns; only the default models the circuit (section 3) |
| ITERATIONS | 20 | fixed-point steps of the held output |
| KAUS2D_RNM_PARAMS (macro) | "kaus2d_rnm_tt.svh" | parameter file, included in the module body |

## 2. Operation

After wake-up a hold starts at every CLK fall. The view takes VIN - VINN at that instant, computes
the held output, and updates OUTP and OUTN READ_DELAY_NS later, or at the CLK rise if the hold ends
first. Between updates the outputs keep the last held value, so they show the held samples only and
never the sample phase. The common mode follows VCM at once. Note that the circuit's hold phase
(ph2) starts a few ns after the CLK fall, behind the level shifter and the clock generator, and the
view takes the CLK fall itself.

While EN is low, READY is low, OUTP and OUTN equal VCM, and a hold in progress is dropped before its
read. When EN rises, the view takes it in at the next CLK fall and is released at the CLK rise
after it (plus WAIT_CYCLES periods), and READY and the first hold come at the following CLK fall.
Every hold that begins with READY high is valid. With EN 5 ns after a CLK fall, READY rises
1.995 us after EN and the first held value appears 2.445 us after EN. The wake bench on the
circuit, with EN at the same phase, gave 2.4561-2.4571 us over the three corners
(the CI run of section 4 of doc/datasheet.md). An EN edge inside the synchroniser's setup window is
not modelled, so the view's release is never one period late.

An output beyond the OTA's measured transfer (about +/-1.0 V) is reported with `$error`, and the
transfer's end value is used. A level more than 10 mV beyond the network's measured levels
(+/-0.8 V) is reported in the same way, and the end value of the network's error is used.

## 3. Equations

The held output for an input difference Vin - VINN is solved by fixed-point iteration, starting from
(C_I / C_F)(Vin - VINN) + Vos,out, because A depends on Vout.

    Vout    = (G_I (Vin - VINN) + Verr,net(Vin - VINN) + Vos,out) / (1 + 1/(A(Vout) beta))
    G_I     = C_I / C_F
    A(Vout) = Vout / (Vid(Vout) - Vid(0)),  A_ZERO for |Vout| < 1 uV

Vid(Vout) is read linearly between the points of the OTA's measured DC transfer, and Verr,net, the
held error of the switch network and its clocks with an ideal amplifier (model_net.sp), linearly
between its 16 levels. Verr,net is measured in single-ended use; the view applies it to
Vin - VINN, which for a differential input is an estimate. The outputs are
shorted in the sample phase, so every hold settles from zero. The output slews at SLEW_RATE until
the remaining error equals SLEW_RATE tau, and then decays as exp(-t / tau) with
tau = 1 / (beta omega_u). With the parameters of section 4, the term leaves 4.8e-8 of a 0.8 V step
at the 450 ns read at tt, 1.6e-6 at ss_cold and 4.1e-10 at ff_hot (the model's settle_error on the
same parameters, which the view's term equals to rounding). The settling term is not fitted to the
circuit. Before the 450 ns read it is optimistic, so only the default READ_DELAY_NS models the
circuit, and a hold that CLK shortens is not modelled.

## 4. Parameter file

The parameter file holds the constants below as `localparam`, and the OTA's transfer and the
network's error as pairs of real arrays. Each value is computed by the model's own functions
(model/kaus2d/model.py) from the block benches of one run, and written to 17 digits.

| name | meaning | model function |
|---|---|---|
| GAIN_IDEAL | C_I / C_F | c_i, c_f |
| BETA | C_F / (C_F + C_I + C_in,ota + C_p) | beta |
| VOS_OUT | Vos,ota / beta, V | output_offset |
| OMEGA_U | OTA unity-gain frequency, rad/s | 2 pi ugf_hz |
| SLEW_RATE | differential slew rate 2 I_out / C_L, V/s | slew_rate |
| A_ZERO | OTA gain at zero output | open_loop_gain at 0 V |
| ota_vod, ota_vid | OTA output and the input that holds it, 201 points, V | DC sweep of model_ota.sp |
| net_v, net_err | level Vin - VCM and Verr,net, 16 points, V | model_net.sp, read by the model bench |

rtl/kaus2d_rnm_tt.svh is the file handed to the converter's testbench. It holds the typical corner
only, and its header names the run that it came from. It is written by benches/rnm_bench.py from
the params.json of a tt run of the rnm bench, and the script refuses a run of any other corner.

    signoff sim signoff/kaus2d.toml rnm --corner tt -j 1 --out build/rnm/tt
    python3 benches/rnm_bench.py --svh rtl/kaus2d_rnm_tt.svh \
      --params build/rnm/tt/spec/rnm/tt/params.json --run-name "the rnm bench run ..."

The values at the three corners are listed below, from the rnm bench run at each corner on commit
f568ae3 (`signoff sim signoff/kaus2d.toml rnm --corner CORNER -j 1`), with every analog leaf
extracted. That commit holds the design of the clean-clone CI run on d08a4ea, and the shipped file
rtl/kaus2d_rnm_tt.svh names that design. The tt run's parameter file equals the shipped file in
every value, header aside. A_ZERO (83.2, 85.2 and 79.3 dB) and net_err equal the CI run's figures
in section 6 of doc/datasheet.md to the digits given there. The row rnm_agreement read
1.7e-14 %FS at tt and 1.4e-14 %FS at ss_cold and ff_hot, as in that CI run.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| BETA | 0.46989 | 0.47303 | 0.46541 |
| VOS_OUT (nV) | -0.12 | -0.24 | -0.43 |
| OMEGA_U / 2 pi (MHz) | 13.77 | 11.60 | 16.99 |
| SLEW_RATE (V/us) | 8.65 | 5.84 | 14.41 |
| A_ZERO | 14450 | 18225 | 9217 |
| tau (ns) | 24.6 | 29.0 | 20.1 |
| net_err over the 16 levels (uV) | -156 to +75 | -117 to +19 | -178 to +136 |

SLEW_RATE takes the OTA's output current in slew as 3 bias units, the mean of the 2 and 4 units a
side, as the model does. VOS_OUT is the extracted OTA's offset read from its DC transfer, without
mismatch.

## 5. Use in a converter testbench

The view is compiled with the directory of its parameter file on the include path. The typical
file is found with `-I rtl`.

    iverilog -g2012 -I rtl -o converter_tb rtl/kaus2d_rnm.sv converter_tb.sv

Another corner's file, such as the kaus2d_rnm_params.svh that the rnm bench writes into its run
folder, is named with the macro.

    iverilog -g2012 -DKAUS2D_RNM_PARAMS='"build/rnm/ff_hot/spec/rnm/ff_hot/kaus2d_rnm_params.svh"' ...

An instance for single-ended use ties VINN to VCM.

    kaus2d_rnm sh (.vin(vin), .vinn(vcm), .vcm(vcm), .outp(outp), .outn(outn),
                   .clk(clk), .en(en), .ready(ready));

Each held value stands from its update, 450 ns after a CLK fall, to the next update one period
later, and is valid while READY is high.

## 6. Testbench

rtl/tb/kaus2d_rnm_tb.sv drives the view and the product's sequencer (kaus2d_seq) from the same CLK
and EN, with a wake, nine input pairs (differential ones among them), a power-down inside a hold
and a second wake with VCM moved. It makes the checks below, prints each failure, and ends with
`$fatal` if any check failed. tests/test_rnm.py runs it at WAIT_CYCLES 0 and 2 (5108 and 5908
checks in an Icarus run on commit f568ae3), and fails when Icarus is missing.

| check | when | tolerance |
|---|---|---|
| READY equals the ready output of kaus2d_seq | every 10 ns, clear of the edges | exact |
| Vout unchanged | 10 ns before each read | exact |
| Vout against the equations with A taken as A_ZERO and the view's Verr,net | 10 ns after each read | 20 uV |
| Vout is zero | every 10 ns while EN is low | exact |
| output CM equals VCM | every 10 ns | 1 pV |

The 20 uV tolerance covers the gain taken at zero output, which is 4.3 uV off at +/-0.8 V with the
tt file (the model's held_output on the tt parameters of section 4). The test also applies
tests/cases/rnm_late_read.patch, a deliberate test bug that reads each hold at 500 ns, to a copy of
the view and requires the testbench to fail.

## 7. Bench and row

The command bench `rnm` (benches/rnm_bench.py) runs at every corner. It runs the model's block
benches itself through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (block_parameters of
benches/model_bench.py), writes that corner's params.json and kaus2d_rnm_params.svh into its run
folder, and gives the same parameters to the view in Icarus and to the Python model. No parameter
file is shared with another bench or another corner, and the core's 16-level transient is not run
(the network's, model_net.sp, is one of the block benches).

Icarus runs two instances of the view from one generated testbench (rnm_harness.sv). The first
holds the 16 levels of benches/levels16.spice, the sources of the core's and the network's
16-level decks (read from its VIN and VCM sources), and the second
runs a wake sequence that is probed every 10 ns from 10.0 to 24.0 us: EN rises at 10.005 us (5 ns after a
CLK fall), falls inside a hold at 16.2 us and rises again at 17.995 us (5 ns before a CLK fall), while VIN steps from 2.2 V to 0.9 V and 2.3 V.
The Python side computes each level with held_output less its settle_error at 450 ns, and the wake
from the sequencer's cycle description with the same read time.

The bench prints rnm_diff_pct, the worst difference of view and model over the 16 levels and the
wake probes as a share of 1.6 V. A READY that differs at any probe reads as 100 %FS. A compile or
run error, an unparsed line, a missing level or probe, a level other than the deck's and a run that
does not reach its end each stop the bench with an error.

The project row is listed below.

| row | figure | limit | corners |
|---|---|---|---|
| rnm_agreement | rnm.rnm_diff_pct | at most 0.01 %FS | every corner |

## 8. Figures

The first two rows below come from the rnm bench runs of section 4 (commit f568ae3, every analog
leaf extracted), and the run times from the same bench in the clean-clone CI run on d08a4ea
(section 9 of doc/datasheet.md), as the wall time of the whole command, block benches included;
the network's 16-level transient (model_net.sp) takes most of it.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| rnm_diff_pct (%FS) | 1.73e-14 | 1.39e-14 | 1.39e-14 |
| READY after EN, wake sequence (us) | 1.995 | 1.995 | 1.995 |
| run time, CI run on d08a4ea (s) | 54 | 55 | 51 |

READY after EN is read at the CLK fall before the first 10 ns probe that finds READY high
(12.003 us in each run, EN at 10.005 us), and no probe finds the view's READY unlike the model's.
The view and the model agree to the rounding of OUTP - OUTN (2.8e-16 V at most). The row does not
tell a view given the tt file at another corner. In a scratch run of the view with the tt file
against the model on the ss_cold and ff_hot parameters of section 4, they differed by 0.0034 %FS
and 0.0085 %FS, both under the row's 0.01 %FS.
