# siatra build: schematic netlists, the trim logic for d_cosim, the drawn core, tests and sign-off

SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
CELLS := arm_series arm_shunt esd_gnd esd_vbat replica_arm comparator dac4 gbias_buf gate_drv
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist rtl layout extract test signoff sim clean bias-cost logic flow

all: netlist rtl extract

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

# The drawn core as a picture for the docs, from its GDS (KLayout's Python module)
.PHONY: layout-png
layout-png: build/layout/siatra_core.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/siatra_core.gds docs/siatra_core.png --cell siatra_core --width 1000
