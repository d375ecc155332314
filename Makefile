# ============================================================================
# Makefile  builds, benches and tests of Brelta
# ============================================================================
SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
PDK         := ihp-sg13g2
export PDK_ROOT PDK
PYTHON      ?= python3
XSCHEMRC    := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS       := $(basename $(notdir $(wildcard cells/*.spice)))
SCHEMATICS  := $(CELLS:%=xschem/%.sch)
NETLISTS    := $(CELLS:%=build/xschem/%.spice)

.PHONY: all schematics netlists clean

all: netlists

# ----------------------------------------------------------------------------
# leaf schematics
# ----------------------------------------------------------------------------
schematics: $(SCHEMATICS)

xschem/%.sch: cells/%.spice tools/netlist_to_schematic.py
	$(PYTHON) tools/netlist_to_schematic.py $< --out xschem

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and one undo buffer in memory when runs overlap
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $*.sch > $(CURDIR)/build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

clean:
	rm -rf build
