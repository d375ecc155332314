# ============================================================================
# layout.mk  ota_fc and cal_dac layouts, typed out by Magic
# ============================================================================
PDK_ROOT      ?= /opt/pdk
PDK           ?= ihp-sg13g2
export PDK_ROOT PDK
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS  := ota_fc cal_dac

.PHONY: layout layout-rules
.SECONDARY: $(LAYOUT_CELLS:%=build/layout/%_magic.gds)

layout: $(LAYOUT_CELLS:%=build/layout/%.gds) build/layout/ota1_neighbours.spice

# The generators take their sizes from the cells. Magic ends with status 0
# after a Tcl error, so the log is searched and the GDS must be new.
build/layout/%_magic.gds: layout/%.tcl layout/rows.tcl build/xschem/raw/%.spice
	@mkdir -p build/layout
	rm -f $@
	LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@if grep -n '^Error\|^warning' build/layout/$*.log; then echo "Magic failed on $<, see build/layout/$*.log"; exit 1; fi
	@test -s $@ || { echo "Magic wrote no $@, see build/layout/$*.log"; exit 1; }

# Magic leaves EXTBlock out of rppd, so it is added to the GDS.
build/layout/%.gds: build/layout/%_magic.gds layout/extblock.py
	$(LAYOUT_PYTHON) layout/extblock.py $< $@ $*

# The bias mirror and the trim DAC that load ota_fc in its extracted bench,
# as the schematic netlists with their estimated wire loads.
build/layout/ota1_neighbours.spice: build/xschem/bias_mirror.spice build/xschem/cal_dac.spice
	@mkdir -p build/layout
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $^ > $@

# Latch-up tie distance and wide-metal spacing, measured by the project's own script
layout-rules: $(LAYOUT_CELLS:%=build/layout/%.gds)
	for cell in $(LAYOUT_CELLS); do $(LAYOUT_PYTHON) tools/kit_rules.py build/layout/$$cell.gds || exit 1; done
