# ============================================================================
# Makefile  builds, benches and tests of Brelta
# ============================================================================
SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
PDK         := ihp-sg13g2
export PDK_ROOT PDK
PYTHON      ?= python3
XSCHEMRC    := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

KIT_CELLS   := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
CELLS       := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS    := $(CELLS:%=build/xschem/%.spice)
RAW         := $(CELLS:%=build/xschem/raw/%.spice)

.PHONY: all netlists synth flow main signoff test deps clean

all: netlists synth layout

include layout/layout.mk
include tools/plots.mk

# ----------------------------------------------------------------------------
# leaf cells
# ----------------------------------------------------------------------------
# The drawn schematics are the sources. xschem's netlist is the one that the layouts are matched with; the
# simulated one adds the estimated wire loads.
netlists: $(NETLISTS)

.SECONDARY: $(RAW)

# xschem needs its own folder in HOME, and one undo buffer in memory when runs overlap
build/xschem/raw/%.spice: xschem/%.sch xschem/lv_nmos.sym xschem/lv_pmos.sym
	@mkdir -p build/xschem/raw "$${HOME:-/tmp}/.xschem"
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/xschem/raw -N $*.spice $*.sch > $(CURDIR)/build/xschem/raw/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

build/xschem/%.spice: build/xschem/raw/%.spice tools/wire_loads.py
	$(PYTHON) tools/wire_loads.py $< --out $@

# ----------------------------------------------------------------------------
# controller
# ----------------------------------------------------------------------------
synth: build/synth/cal_ctrl.spice build/cosim/cal_ctrl.vvp

build/synth/typ.lib:
	@mkdir -p build/synth
	cp $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $@

build/synth/cal_ctrl.json: rtl/cal_ctrl.sv synth/synth.ys build/synth/typ.lib
	TMPDIR=/tmp yosys -q -s synth/synth.ys -l build/synth/yosys.log

build/synth/cal_ctrl.spice: build/synth/cal_ctrl.json tools/gates_to_spice.py
	$(PYTHON) tools/gates_to_spice.py $< --top cal_ctrl --out $@

# The kit's timing checks use ifnone on edges, which Icarus skips with a warning.
build/cosim/cal_ctrl.vvp: cosim/cal_ctrl_cosim.v build/synth/cal_ctrl.json
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ cosim/cal_ctrl_cosim.v build/synth/cal_ctrl.v \
	    $(KIT_CELLS)/verilog/sg13g2_stdcell.v $(KIT_CELLS)/verilog/sg13g2_udp.v > build/cosim/iverilog.log 2>&1

# The flow bench runs this itself; the target is for work on the floorplan.
flow: rtl/cal_ctrl.sv
	flow/run_flow.sh build/flow

# ----------------------------------------------------------------------------
# benches
# ----------------------------------------------------------------------------
# whole-circuit benches and the model at typical, one thread each, without CI's budgets on their run time
main: deps all
	sed -e 's/^name = "brelta"/name = "brelta_main"/' -e 's/^minutes = 100$$/minutes = 240/' \
	    -e 's/^minutes = 110$$/minutes = 240/' signoff/brelta.toml > build/main.toml
	signoff sim -j 3 --out build/signoff/main build/main.toml whole track model --corner tt

signoff: all
	signoff run signoff/brelta.toml

# ----------------------------------------------------------------------------
# tests
# ----------------------------------------------------------------------------
test: deps
	$(PYTHON) -m pytest -q tests

# Python packages that the benches and tests import, from PyPI
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

clean:
	rm -rf build
