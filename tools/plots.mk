# ============================================================================
# plots.mk  inversion-factor table, datasheet plots and layout images
# ============================================================================
PLOT_PYTHON   ?= $(or $(PYTHON),python3)
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PLOT_RUN      ?= build/signoff/brelta
OTA1_RUN      ?= $(PLOT_RUN)
MODEL_BITS    ?= $(PLOT_RUN)/spec/model/tt/model_bitstream_bits.txt
INVERSION     := build/plots/inversion
IF_CELLS      := bias_mirror ota_fc ota_fc_quarter cal_dac
FLOW_GDS      := build/flow/results/ihp-sg13g2/cal_ctrl/base/6_final.gds
RUN_PLOTS     := ota1_gain_swing offset_residual dc_transfer model_spectrum
LAYOUT_PLOTS  := ota_fc_layout cal_dac_layout cal_ctrl_layout

.PHONY: inversion plots plots-layout $(RUN_PLOTS:%=doc/plots/%.png)

# ----------------------------------------------------------------------------
# inversion factors at tt
# ----------------------------------------------------------------------------
# The bias deck holds the four biased cells at their operating point with their real loads.
inversion: build/plots/inversion.txt

build/plots/inversion.txt: tools/inversion.py benches/bias.sp benches/nodesets.inc signoff/brelta.toml \
                           $(IF_CELLS:%=cells/%.spice) $(IF_CELLS:%=build/xschem/%.spice)
	$(PLOT_PYTHON) tools/inversion.py decks --out $(INVERSION) $(IF_CELLS)
	signoff sim -j 1 --schematic --out $(INVERSION)/signoff $(INVERSION)/inversion.toml \
	    inversion_sweep inversion_op --corner tt
	$(PLOT_PYTHON) tools/inversion.py table --deck $(INVERSION)/inversion_op.sp \
	    --sweep $(INVERSION)/signoff/spec/inversion_sweep/tt/inversion_sweep.txt \
	    --log $(INVERSION)/signoff/spec/inversion_op/tt/run.log --csv build/plots/inversion.csv $(IF_CELLS) > $@.part
	mv $@.part $@
	cat $@

# ----------------------------------------------------------------------------
# plots from sign-off runs
# ----------------------------------------------------------------------------
# Each plot reads the runs in PLOT_RUN as they stand, so it is always redrawn.
plots: $(RUN_PLOTS:%=doc/plots/%.png) plots-layout

doc/plots/ota1_gain_swing.png:
	$(PLOT_PYTHON) tools/plots.py gain-swing --run $(OTA1_RUN) --out $@

doc/plots/offset_residual.png:
	$(PLOT_PYTHON) tools/plots.py offset --run $(PLOT_RUN) --out $@

doc/plots/dc_transfer.png:
	$(PLOT_PYTHON) tools/plots.py transfer --run $(PLOT_RUN) --out $@

doc/plots/model_spectrum.png:
	$(PLOT_PYTHON) tools/plots.py spectrum --bits $(MODEL_BITS) --out $@

# ----------------------------------------------------------------------------
# layout images
# ----------------------------------------------------------------------------
plots-layout: $(LAYOUT_PLOTS:%=doc/plots/%.png)

doc/plots/%_layout.png: build/layout/%.gds tools/plots.py
	$(LAYOUT_PYTHON) tools/plots.py layout $< --out $@

# The routed controller comes from the flow target, which takes minutes.
doc/plots/cal_ctrl_layout.png: tools/plots.py
	@test -s $(FLOW_GDS) || { echo "no $(FLOW_GDS): run make flow first"; exit 1; }
	$(LAYOUT_PYTHON) tools/plots.py layout $(FLOW_GDS) --out $@
