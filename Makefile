# siatra build: schematic netlists, the trim logic for d_cosim, tests and sign-off

SHELL := /bin/bash
PYTHON ?= python3
CELLS := arm_series arm_shunt esd_gnd esd_vbat replica_arm comparator dac4 gbias_buf gate_drv
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlist rtl test signoff sim clean bias-cost

all: netlist rtl

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/netlist/$*.log; exit 1; }

rtl: build/rtl/siatra_trim_cosim.vvp

build/rtl/siatra_trim_cosim.vvp: rtl/siatra_trim.sv rtl/siatra_trim_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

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
bias-cost: netlist
	$(PYTHON) benches/bias_cost.py ss_hot
