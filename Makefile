# ----------------------------------------------------------------------------------------------------
# Makefile  Build, tests and sign-off of kaus2d
# ----------------------------------------------------------------------------------------------------
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
DRAWN := kaus2d_ota kaus2d_cmfb kaus2d_bias kaus2d_swnet kaus2d_clkgen kaus2d_lsup
GDS := $(DRAWN:%=$(BUILD)/gds/%.gds)

.PHONY: all netlists rtl layout layout-plots test demo sim crossings sweep mismatch offset-split amp-schematic clean
all: netlists rtl layout flow

netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder (CI runs with an empty HOME); undo in memory lets several run at once.
# Vector instances come out as XMSP[0]; they are renamed XMSP_0, because ngspice's @device[param]
# syntax can't name a device whose name holds brackets.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) \
	  -o $(abspath $(BUILD)/xschem) $< >$(BUILD)/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat $(BUILD)/xschem/$*.log; exit 1; }
	sed -i -E 's/^(X[A-Za-z0-9_]+)\[([0-9]+)\]/\1_\2/' $@

# The sequencer, mapped to the kit's standard cells, and its transistor-level SPICE (a generated file).
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
rtl: $(BUILD)/rtl/kaus2d_seq.spice
$(BUILD)/rtl/kaus2d_seq.json: rtl/kaus2d_seq.sv rtl/kaus2d_seq.tcl
	@mkdir -p $(BUILD)/rtl
	TMPDIR=/tmp yosys -q -l $(BUILD)/rtl/yosys.log -c rtl/kaus2d_seq.tcl
$(BUILD)/rtl/kaus2d_seq.spice: $(BUILD)/rtl/kaus2d_seq.json rtl/netlist_spice.py
	$(PYTHON) rtl/netlist_spice.py $< kaus2d_seq $(STDCELL_SPICE) $@

# The sequencer through the stock OpenROAD flow (flow/run.sh, a fresh run each time), and the SPICE
# of its routed netlist for the whole-circuit benches (a generated file).
.PHONY: flow
FLOW_HOME ?= /opt/orfs/flow
FLOW_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/kaus2d_seq/base
FLOW_SOURCES := flow/run.sh flow/config.mk flow/constraint.sdc flow/tracks.tcl flow/fastroute.tcl \
  flow/post_cts.tcl rtl/kaus2d_seq.sv
STDCELL_TYP_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
flow: $(BUILD)/flow/kaus2d_seq.spice
$(FLOW_RESULTS)/6_final.v: $(FLOW_SOURCES)
	FLOW_HOME=$(FLOW_HOME) PDK_ROOT=$(PDK_ROOT) bash flow/run.sh
	@test -s $@ || { echo "the flow wrote no $@"; exit 1; }
$(BUILD)/flow/kaus2d_seq.json: $(FLOW_RESULTS)/6_final.v
	TMPDIR=/tmp yosys -q -p 'read_liberty -lib $(STDCELL_TYP_LIB); read_verilog $<; hierarchy -top kaus2d_seq; write_json $@'
$(BUILD)/flow/kaus2d_seq.spice: $(BUILD)/flow/kaus2d_seq.json rtl/netlist_spice.py
	$(PYTHON) rtl/netlist_spice.py $< kaus2d_seq $(STDCELL_SPICE) $@ --ports clk,en,clka,pd,pre,sen,ready \
	  --source "the routed netlist of flow/run.sh ($(FLOW_RESULTS)/6_final.v)" --target flow

# Drawn cells: each script places the kit's PCells in batch mode and writes its GDS.
layout: $(GDS)

# The kit's PCell library writes and deletes its preprocessed modules in TMPDIR, so two runs at once
# that share one TMPDIR can lose each other's files: each cell gets a TMPDIR of its own.
$(BUILD)/gds/%.gds: layout/%.py layout/kit.py
	@mkdir -p $(BUILD)/gds $(BUILD)/tmp/$*
	TMPDIR=$(abspath $(BUILD)/tmp/$*) PYTHONPYCACHEPREFIX=/tmp klayout -b -r $< -rd out=$(abspath $@)
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }

# Pictures of the drawn cells for the datasheet (committed PNGs, written by layout/plot.py).
PLOT_WIDTH := kaus2d_ota:800 kaus2d_cmfb:400 kaus2d_bias:600 kaus2d_swnet:800 kaus2d_clkgen:700 kaus2d_lsup:300
layout-plots: layout
	@set -e; for entry in $(PLOT_WIDTH); do cell=$${entry%%:*}; \
	  PYTHONPYCACHEPREFIX=/tmp klayout -zz -r layout/plot.py -rd gds=$(BUILD)/gds/$$cell.gds \
	    -rd png=doc/plots/$$cell.png -rd width=$${entry##*:}; done

# Datasheet plots, results table and run times from one sign-off run, named as the documents will
# name it: make docs RUN=build/signoff/kaus2d RUN_NAME="the CI run on commit 1234abc"
.PHONY: docs
RUN ?= $(BUILD)/signoff/kaus2d
docs:
	@test -n "$$RUN_NAME" || { echo "name the run: make docs RUN_NAME='...'"; exit 1; }
	$(MAKE) layout-plots
	PYTHONPYCACHEPREFIX=/tmp $(PYTHON) doc/plots.py $(RUN)/spec
	PYTHONPYCACHEPREFIX=/tmp $(PYTHON) doc/results.py "$$RUN_NAME" $(RUN)
	PYTHONPYCACHEPREFIX=/tmp $(PYTHON) model/records.py --params $(RUN)/spec/model/tt/params.json \
	  --run-name "$$RUN_NAME" --out doc/model-records.md

# CI: build, the measurement tests, then the sign-off, whole, on each configuration in signoff/.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: all
	$(PYTHON) -m pytest -q tests
	$(PYTHON) layout/rules.py $(GDS)
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@echo "== signoff/pending"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "(no open item)"; fi
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# The main job: the whole S/H (sequencer included) at the typical corner, single-ended and
# differential, printing each held sample and writing a plot to build/demo/demo.png.
DEMO := $(BUILD)/demo
demo: all
	signoff sim signoff/kaus2d.toml func func_diff --corner tt -j 2 --out $(DEMO)/sim > $(DEMO).log 2>&1 \
	  || { cat $(DEMO).log; exit 1; }
	$(PYTHON) benches/demo.py $(DEMO)/sim/spec/func/tt/func.txt $(DEMO)/sim/spec/func_diff/tt/func_diff.txt \
	  --plot $(DEMO)/demo.png

# Outside CI: each block's shortest bench at the crossings of the supply, temperature and process
# ranges, gathered in doc/crossings.md. A bench with a failed row does not stop the others.
CROSSING_BENCHES := startup loop tg_ron clk settle wake
crossings: all
	-@for b in $(CROSSING_BENCHES); do signoff sim crossings/kaus2d_crossings.toml $$b; done
	$(PYTHON) crossings/report.py $(CROSSING_BENCHES)

# Outside CI: the whole-circuit func bench at typical process over a 5 x 5 grid of AVDD and
# temperature, three copies a point with other CLK edges and starts (sweep/grid.py writes the corners
# of sweep/kaus2d_sweep.toml). Every run, stopped or not, is written to doc/sweep.md.
SWEEP_JOBS ?= 3
SWEEP_OUT ?= $(BUILD)/signoff/kaus2d_sweep.sim.func
sweep: all
	-signoff sim sweep/kaus2d_sweep.toml func -j $(SWEEP_JOBS) --out $(SWEEP_OUT) \
	  --corner $$(PYTHONPYCACHEPREFIX=/tmp $(PYTHON) sweep/report.py --corners)
	PYTHONPYCACHEPREFIX=/tmp $(PYTHON) sweep/report.py $(SWEEP_OUT)

# Outside CI: the offset bench at 200 mismatch samples, with a seed of its own (CI draws 30).
MISMATCH_SEED := 20261
mismatch: all
	signoff sim signoff/kaus2d.toml offset --corner tt --samples 200 --seed $(MISMATCH_SEED) -j $(or $(JOBS),2) \
	  --out $(BUILD)/mismatch

# Outside CI: the offset spread with mismatch on in one device group at a time.
offset-split: all
	$(PYTHON) benches/offset_split.py --samples 30 --jobs 2

# Outside CI: the OTA's open-loop bench and the hold loop on the schematics, at the three corners.
amp-schematic: all
	signoff sim benches/amp_schematic.toml ota_ac loop --schematic -j 2 --out $(BUILD)/amp_schematic

# Outside CI: long records of the model (1024-level transfer, 4096-sample spectra, noise budget),
# from the parameters of one model-bench run, by default the tt run of `make model-params`.
MODEL_PARAMS ?= $(BUILD)/signoff/kaus2d.sim.model/spec/model/tt/params.json
.PHONY: model-params model-records model-transfer model-spectrum model-noise
model-params: all
	signoff sim signoff/kaus2d.toml model --corner tt -j 1

model-records:
	$(PYTHON) model/records.py --params $(MODEL_PARAMS) --out doc/model-records.md

model-transfer model-spectrum model-noise:
	$(PYTHON) model/records.py --params $(MODEL_PARAMS) --only $(@:model-%=%)

# The real-number view's tt parameters for the converter's bench (rtl/kaus2d_rnm_tt.svh, a generated
# file), from a tt run of the rnm bench.
RNM_RUN := $(BUILD)/rnm/tt
.PHONY: rnm-params
rnm-params: all
	signoff sim signoff/kaus2d.toml rnm --corner tt -j 1 --out $(RNM_RUN)
	$(PYTHON) benches/rnm_bench.py --svh rtl/kaus2d_rnm_tt.svh --params $(RNM_RUN)/spec/rnm/tt/params.json \
	  --run-name "$(or $(RUN_NAME),the rnm bench's tt run of make rnm-params)"

# One bench at the typical corner while working, e.g. `make sim BENCH=func`.
sim: all
	signoff sim signoff/kaus2d.toml $(BENCH) --corner $(or $(CORNER),tt)

clean:
	rm -rf $(BUILD)
