# siatra build: schematic netlists, the trim logic for d_cosim, the drawn core, tests and sign-off

SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
CELLS := arm_series arm_shunt esd_gnd esd_vbat replica_arm comparator dac4 gbias_buf gate_drv
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist rtl layout cells extract test signoff sim clean bias-cost logic flow

all: netlist rtl extract cells

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/netlist/$*.log; exit 1; }

# DRAWN CORE
# Magic draws the core (one GDS a run); the simulated netlist is Magic's extraction
# with the drawing's straps, and the kit's junctions beside it (layout/own_extraction.py).
layout: build/layout/siatra_core.gds

build/layout/siatra_core.gds: layout/siatra_core.tcl $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	$(MAGIC) layout/siatra_core.tcl >build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; tail -20 build/layout/magic.log; exit 1; }

# DRAWN LEAF CELLS
# Each bias and control cell is drawn by its own script in a folder of its own
# (build/cells/CELL/CELL.gds), since Magic names its generated devices per run.
DRAWN := dac4 gbias_buf comparator gate_drv
DRAWN_GDS := $(foreach c,$(DRAWN),build/cells/$(c)/$(c).gds)
cells: $(DRAWN_GDS)

define drawn_cell
build/cells/$(1)/$(1).gds: layout/$(1).tcl layout/arms.tcl
	@mkdir -p build/cells/$(1)
	$$(MAGIC) layout/$(1).tcl >build/cells/$(1)/magic.log 2>&1 || { tail -20 build/cells/$(1)/magic.log; exit 1; }
	@test -s $$@ || { echo "Magic wrote no $$@"; tail -20 build/cells/$(1)/magic.log; exit 1; }
endef
$(foreach c,$(DRAWN),$(eval $(call drawn_cell,$(c))))

extract: build/layout/siatra_core_own.spice build/layout/core_junctions.spice

build/extracted/siatra_core.spice: build/layout/siatra_core.gds $(NETLISTS) spice/siatra_core.spice layout/magic_extract.toml
	signoff extract layout/magic_extract.toml siatra_core >build/layout/extract.log 2>&1 || { tail -20 build/layout/extract.log; exit 1; }

build/layout/siatra_core_own.spice build/layout/wells.txt build/layout/sidewalls.txt &: build/extracted/siatra_core.spice layout/own_extraction.py layout/strap_resistance.py
	$(PYTHON) layout/own_extraction.py build/extracted/siatra_core.spice build/layout/straps.tsv \
		build/layout/siatra_core_own.spice --wells build/layout/wells.txt --sidewalls build/layout/sidewalls.txt \
		--schematic spice/siatra_core.spice $(NETLISTS)

build/layout/core_junctions.spice: build/layout/wells.txt build/layout/sidewalls.txt layout/junctions.py
	$(PYTHON_EXE) layout/junctions.py build/layout/siatra_core.gds build/layout/wells.txt $@ \
		--sidewalls build/layout/sidewalls.txt >build/layout/junctions.txt
	@cat build/layout/junctions.txt

rtl: build/rtl/siatra_trim_cosim.vvp

build/rtl/siatra_trim_cosim.vvp: rtl/siatra_trim.sv rtl/siatra_trim_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# The trim logic's benches by hand: Verilator's self-checking bench and Icarus's reset test
logic:
	$(PYTHON) benches/logic_sim.py --out build/logic

# siatra_trim through the stock OpenROAD flow, then its slack and violations
flow:
	$(PYTHON) benches/logic_flow.py --out build/flow

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/siatra.toml

# One bench at one corner while designing: make sim BENCH=rf CORNER=tt
BENCH ?= rf
CORNER ?= tt
sim: all
	signoff sim signoff/siatra.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# Recorded run: what the arms' gate and body resistors cost in loss (results in docs/review.md)
bias-cost: all
	$(PYTHON) benches/bias_cost.py ss_hot

# Recorded run, outside CI: each block's shortest bench once at the crossings of
# the specification's ranges (benches/crossings.toml); results in docs/crossings.md.
# CROSSING_FLAGS passes options to signoff sim, for example --schematic.
CROSSING_CORNERS := xs_cold_2v5,xs_cold_3v6,xf_hot_2v5,xs_rc_low,xf_rc_high
CROSSING_BENCHES := vg_code vg_settle buffer_loop mode_change battery trim arm rf
CROSSING_FLAGS ?=
.PHONY: crossings
crossings: all
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 -j 2 $(CROSSING_FLAGS) --out build/crossings

# The drawn core and the drawn bias and control cells as pictures for the docs, from
# their GDS (KLayout's Python module); the cells stand left to right as DRAWN lists them
.PHONY: layout-png
layout-png: build/layout/siatra_core.gds $(DRAWN_GDS)
	$(PYTHON_EXE) layout/plot_layout.py docs/siatra_core.png build/layout/siatra_core.gds:siatra_core --width 1000
	$(PYTHON_EXE) layout/plot_layout.py docs/bias_cells.png $(foreach c,$(DRAWN),build/cells/$(c)/$(c).gds:$(c)) --width 1000

# RECORDS
# Recorded run, outside CI: the model's curves at every corner against code from 0.5 to
# 3 GHz, and its trim yield under mismatch at each trim corner (build/records/), written up
# in docs/records.md with the run that made them. A step that fails leaves its files out;
# model/records.py then writes the failure into the record and the target fails.
RECORDS := build/records
YIELD_CORNERS := tt ss_cold ff_hot
RECORD_RUN = make records at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with changes'), $$(date -u +%Y-%m-%d)
.PHONY: records
records: all
	rm -rf $(RECORDS)
	-signoff sim signoff/siatra.toml model -j 2 --out $(RECORDS)/model
	-signoff sim signoff/siatra.toml model_spread --samples 30 -j 2 --out $(RECORDS)/spread
	-$(PYTHON) model/siatra_model.py curves $(RECORDS)/model/spec/model/*/model_params.json \
		--out $(RECORDS)/model_curves.csv
	-$(PYTHON) model/siatra_model.py codes $(RECORDS)/model/spec/model/*/model_params.json \
		--out $(RECORDS)/model_codes.csv
	-test $$(ls $(RECORDS)/spread/spec/model_spread/*_sample_*/run.log | wc -l) -eq 30 && \
	for corner in $(YIELD_CORNERS); do \
		$(PYTHON) model/siatra_model.py yield $(RECORDS)/model/spec/model/$$corner/model_params.json \
			--spread-logs $(RECORDS)/spread/spec/model_spread/*_sample_*/run.log \
			--out $(RECORDS)/model_yield_$$corner.csv >$(RECORDS)/model_yield_$$corner.txt; \
	done
	$(PYTHON) model/records.py $(RECORDS) docs/records.md --run "$(RECORD_RUN)"

# DATASHEET TABLE
# The datasheet's table of figures from the last whole `signoff run` of each configuration;
# DATASHEET_RUN names that run in the table: make datasheet-table DATASHEET_RUN="..."
.PHONY: datasheet-table
datasheet-table:
	@test -n "$(DATASHEET_RUN)" || { echo "name the run: DATASHEET_RUN=..."; exit 1; }
	$(PYTHON) docs/datasheet_figures.py --run "$(DATASHEET_RUN)" \
		signoff/siatra.toml build/signoff/siatra/spec/values.csv \
		signoff/siatra_core.toml build/signoff/siatra_core/spec/values.csv \
		$(foreach c,$(DRAWN),signoff/$(c).toml build/signoff/$(c)/spec/values.csv)

# DATASHEET PLOTS
# Each PNG in docs/ comes from its generator (docs/plots/) and the runs that it reads. signoff
# leaves each run in $(PLOT_RUNS)/BENCH_CORNER/spec/BENCH/CORNER; a stamp beside it marks a run
# that ended without error. `make -j 2 plots` runs two simulations at once; the compression
# runs take about 8 minutes a corner, the others under a minute.
# model-plots reads the model's curves, trimmed codes and yield from MODEL_CURVES,
# MODEL_CODES and MODEL_YIELD, which `make records` writes.
PLOT_RUNS ?= build/plots
PLOT_LIB := docs/plots/plotlib.py
PLOT_INPUTS := $(NETLISTS) build/layout/siatra_core_own.spice build/layout/core_junctions.spice \
	build/rtl/siatra_trim_cosim.vvp $(wildcard spice/*.spice) benches/tester.inc benches/trim_search.inc \
	signoff/siatra.toml signoff/siatra.limits.toml
COMPRESSION_CORNERS := tt ss_cold ss_hot ff_hot
MODE_CHANGE_CORNER := tt
VG_CODE_CORNERS := tt ss_cold ff_hot
RF_CORNERS := tt ss_cold ss_hot ff_hot
MODEL_CURVES ?= build/records/model_curves.csv
MODEL_CODES ?= build/records/model_codes.csv
MODEL_YIELD ?= build/records/model_yield_tt.csv
PLOT_SIM = signoff sim signoff/siatra.toml $(1) --corner $(2) -j 1 --out $(PLOT_RUNS)/$(1)_$(2) \
	>$(PLOT_RUNS)/$(1)_$(2).log 2>&1 || { tail -20 $(PLOT_RUNS)/$(1)_$(2).log; exit 1; }
plot_run = $(foreach c,$(2),$(c)=$(PLOT_RUNS)/$(1)_$(c)/spec/$(1)/$(c))

.PHONY: plots model-plots
plots: docs/compression.png docs/mode_change.png docs/vg_code.png
model-plots: docs/model_rf.png docs/trim_yield.png

$(COMPRESSION_CORNERS:%=$(PLOT_RUNS)/compression_%.done): $(PLOT_RUNS)/compression_%.done: \
		benches/compression.sp benches/compression_post.py $(PLOT_INPUTS)
	@mkdir -p $(PLOT_RUNS)
	$(call PLOT_SIM,compression,$*)
	@touch $@

$(PLOT_RUNS)/mode_change_$(MODE_CHANGE_CORNER).done: $(PLOT_RUNS)/mode_change_%.done: \
		benches/mode_change.sp benches/mode_change_post.py $(PLOT_INPUTS)
	@mkdir -p $(PLOT_RUNS)
	$(call PLOT_SIM,mode_change,$*)
	@touch $@

$(VG_CODE_CORNERS:%=$(PLOT_RUNS)/vg_code_%.done): $(PLOT_RUNS)/vg_code_%.done: benches/vg_code.sp $(PLOT_INPUTS)
	@mkdir -p $(PLOT_RUNS)
	$(call PLOT_SIM,vg_code,$*)
	@touch $@

$(RF_CORNERS:%=$(PLOT_RUNS)/rf_%.done): $(PLOT_RUNS)/rf_%.done: benches/rf.sp $(PLOT_INPUTS)
	@mkdir -p $(PLOT_RUNS)
	$(call PLOT_SIM,rf,$*)
	@touch $@

docs/compression.png: docs/plots/plot_compression.py $(PLOT_LIB) benches/compression_post.py \
		$(COMPRESSION_CORNERS:%=$(PLOT_RUNS)/compression_%.done)
	$(PYTHON) docs/plots/plot_compression.py $@ $(call plot_run,compression,$(COMPRESSION_CORNERS))

docs/mode_change.png: docs/plots/plot_mode_change.py $(PLOT_LIB) benches/mode_change_post.py \
		$(PLOT_RUNS)/mode_change_$(MODE_CHANGE_CORNER).done
	$(PYTHON) docs/plots/plot_mode_change.py $@ $(call plot_run,mode_change,$(MODE_CHANGE_CORNER))

docs/vg_code.png: docs/plots/plot_vg_code.py $(PLOT_LIB) $(VG_CODE_CORNERS:%=$(PLOT_RUNS)/vg_code_%.done)
	$(PYTHON) docs/plots/plot_vg_code.py $@ $(call plot_run,vg_code,$(VG_CODE_CORNERS))

docs/model_rf.png: docs/plots/plot_model_rf.py $(PLOT_LIB) $(MODEL_CURVES) $(MODEL_CODES) \
		$(RF_CORNERS:%=$(PLOT_RUNS)/rf_%.done)
	$(PYTHON) docs/plots/plot_model_rf.py $@ --curves $(MODEL_CURVES) --codes $(MODEL_CODES) \
		--rf $(call plot_run,rf,$(RF_CORNERS))

docs/trim_yield.png: docs/plots/plot_trim_yield.py $(PLOT_LIB) $(MODEL_YIELD)
	$(PYTHON) docs/plots/plot_trim_yield.py $@ $(MODEL_YIELD)
