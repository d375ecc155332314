# ============================================================================
# plots.mk  inversion factors, power by block, datasheet plots
# ============================================================================
PLOT_PYTHON   ?= $(or $(PYTHON),python3)
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PLOT_RUN      ?= build/signoff/brelta
OTA1_RUN      ?= $(PLOT_RUN)
MODEL_BITS    ?= $(PLOT_RUN)/spec/model/tt/model_bitstream_bits.txt
# signoff folders of track runs that kept a record of each DC step; without them the plot reads track's figures
TRACK_RECORDS ?=
INVERSION     := build/plots/inversion
IF_CELLS      := bias_mirror ota_fc ota_fc_quarter cal_dac
FLOW_GDS      := build/flow/results/ihp-sg13g2/cal_ctrl/base/6_final.gds
RUN_PLOTS     := ota1_gain_swing offset_residual dc_transfer model_spectrum
LAYOUT_PLOTS  := ota_fc_layout cal_dac_layout cal_ctrl_layout

.PHONY: inversion power plots plots-layout $(RUN_PLOTS:%=doc/plots/%.png)

# ----------------------------------------------------------------------------
# inversion factors at tt
# ----------------------------------------------------------------------------
# The bias deck holds the four biased cells at their operating point with their real loads.
inversion: build/plots/inversion.txt

build/plots/inversion.txt: tools/inversion.py benches/bias.sp benches/nodesets.inc signoff/brelta.toml \
                           $(IF_CELLS:%=xschem/%.sch) $(IF_CELLS:%=build/xschem/%.spice)
	$(PLOT_PYTHON) tools/inversion.py decks --out $(INVERSION) $(IF_CELLS)
	signoff sim -j 1 --schematic --out $(INVERSION)/signoff $(INVERSION)/inversion.toml \
	    inversion_sweep inversion_op --corner tt
	$(PLOT_PYTHON) tools/inversion.py table --deck $(INVERSION)/inversion_op.sp \
	    --sweep $(INVERSION)/signoff/spec/inversion_sweep/tt/inversion_sweep.txt \
	    --log $(INVERSION)/signoff/spec/inversion_op/tt/run.log --csv build/plots/inversion.csv $(IF_CELLS) > $@.part
	mv $@.part $@
	cat $@

# ----------------------------------------------------------------------------
# power by block at tt
# ----------------------------------------------------------------------------
# The power bench runs from a copy of the configuration, with the bench added where brelta.toml lacks it.
power: netlists build/cosim/cal_ctrl.vvp build/power.toml
	signoff sim -j 1 --out build/power build/power.toml power --corner tt

build/power.toml: signoff/brelta.toml tools/plots.mk
	@mkdir -p build
	sed -e 's/^name = "brelta"/name = "brelta_power"/' signoff/brelta.toml > $@.part
	grep -q '^command = "python3 benches/power.py"' $@.part || { \
	    printf '\n[[bench]]\nname = "power"\ncommand = "python3 benches/power.py"\n' >> $@.part && \
	    grep '^cells = ' signoff/brelta.toml | sed 's/^cells/cell/' >> $@.part && \
	    printf 'minutes = 40\n' >> $@.part; }
	mv $@.part $@

# ----------------------------------------------------------------------------
# plots from sign-off runs
# ----------------------------------------------------------------------------
# Each plot reads the runs in PLOT_RUN as they stand, so it is always redrawn.
plots: $(RUN_PLOTS:%=doc/plots/%.png) plots-layout

doc/plots/ota1_gain_swing.png:
	$(PLOT_PYTHON) tools/plots.py gain-swing --run $(OTA1_RUN) --out $@

doc/plots/offset_residual.png:
	$(PLOT_PYTHON) tools/plots.py offset --drift --run $(PLOT_RUN) --out $@

doc/plots/dc_transfer.png:
	$(PLOT_PYTHON) tools/plots.py transfer $(if $(TRACK_RECORDS),--records $(TRACK_RECORDS),--run $(PLOT_RUN)) --out $@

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
