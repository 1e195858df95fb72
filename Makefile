SIGNOFF ?= signoff
CONFIG := signoff/alster.toml
CORNER ?= tt
BENCHES := int1_settle ota1_loop ota2_loop startup int1_offset clockgen comparator bootswitch incremental sd_mode

.PHONY: all rtl logic test convert signoff $(BENCHES) model agreement incremental-full-scale agreement-inputs crossings loop-at-swing layout extract plots-layout clean

all: rtl

# decimator for ngspice's d_cosim
rtl: build/rtl/decimator.vvp

build/rtl/decimator.vvp: rtl/decimator.sv rtl/decimator_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s decimator_cosim $^

# self-checking decimator bench and reset test in Icarus
logic: build/logic/decimator_tb.vvp
	vvp -n $<

build/logic/decimator_tb.vvp: rtl/decimator.sv benches/decimator_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s decimator_tb $^

test:
	python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	python3 -m pytest -q tests

# one transistor-level incremental conversion at the typical corner
convert: rtl extract
	$(SIGNOFF) sim $(CONFIG) incremental --corner tt

$(BENCHES) model agreement: rtl extract
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# a signoff sim kept in doc/runs/NAME.txt under a line naming its target: name, what, sim arguments
define record
	mkdir -p doc/runs
	{ echo "made by make $@: signoff sim of $(2)"; \
	  $(SIGNOFF) sim $(3) | grep -v 'Reference value'; } | tee doc/runs/$(1).txt
endef

# full-scale incremental conversion, outside CI; the result is kept in doc/runs
incremental-full-scale: rtl extract
	$(call record,incremental_full_scale_$(CORNER),the incremental bench at +0.95 V,\
		$(CONFIG) incremental --corner $(CORNER) --at vin=0.95 --out build/signoff/full_scale)

# the agreement of model and transistors at other DC inputs across full scale, outside CI
AGREEMENT_INPUTS := -0.9,-0.5,0,0.2,0.8
agreement-inputs: rtl extract
	$(call record,agreement_inputs_$(CORNER),the agreement bench at other DC inputs,\
		-j 3 $(CONFIG) agreement --corner $(CORNER) --at vin=$(AGREEMENT_INPUTS) --out build/signoff/agreement_inputs)

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ff_slow_passives,ss_fast_passives
crossings: rtl extract
	$(call record,crossings,each block's shortest bench,\
		tests/cases/crossings.toml clockgen comparator bootswitch ota1_loop ota2_loop int1_settle startup \
		--corner $(CROSSINGS) --out build/signoff/crossings)

# first OTA loop with x1 held at its swing, every corner, outside CI
ALL_CORNERS := tt,ss_hot,ss_cold,ff_cold
SWING := xdiff=0.46,-0.46
loop-at-swing: rtl extract
	$(call record,ota1_loop_at_swing,the first OTA loop with x1 held at +-0.46 V,\
		$(CONFIG) ota1_loop --corner $(ALL_CORNERS) --at $(SWING) --out build/signoff/loop_at_swing)

# first integrator drawn from the kit's device generators, and its picture for the datasheet
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -f build/gds/integrator1.gds
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator1.tcl < /dev/null > build/gds/integrator1.log
	@test -s build/gds/integrator1.gds || { grep -i "error\|clash" build/gds/integrator1.log; exit 1; }

# extracted integrator1 with its fingers merged, which signoff/alster.toml simulates
extract: layout
	$(SIGNOFF) extract signoff/integrator1.toml integrator1
	python3 layout/merge_fingers.py build/extracted/integrator1.spice build/extracted/integrator1_merged.spice

plots-layout: layout
	$(PYTHON_EXE) doc/plots/layout_png.py build/gds/integrator1.gds doc/plots/integrator1_layout.png

signoff: rtl extract
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec

# datasheet curves in doc/plots, each from a named run of its own, and the layout picture
# the model curves take the block figures of a model bench run at MODEL_CORNER, the corner of the
# lowest peak SNDR in the last sign-off run
MODEL_CORNER ?= ss_hot
MODEL_PARAMETERS = build/signoff/plots_model/spec/model/$(MODEL_CORNER)/parameters.json
PLOT_PYTHON = $(shell for python in $(PYTHON_EXE) python3; do $$python -c "import matplotlib" 2>/dev/null && { echo $$python; break; }; done)
PLOTS := int1_settle ota1_loop ota2_loop sd_sndr sd_spectrum inc512_inl integrator1_layout

.PHONY: plots power-by-block results-table
plots: rtl extract
	@python="$(PLOT_PYTHON)"; test -n "$$python" || { echo "plots: neither $(PYTHON_EXE) nor python3 has matplotlib"; exit 1; }
	@# int1_flip_settling is missed (signoff/pending), so the run exits 1; settle_png.py fails on a
	@# run that printed no figures
	$(SIGNOFF) sim -j 1 $(CONFIG) int1_settle --corner tt --out build/signoff/plots_int1_settle || true
	$(PLOT_PYTHON) doc/plots/settle_png.py build/signoff/plots_int1_settle doc/plots/int1_settle.png
	$(SIGNOFF) sim -j 1 $(CONFIG) ota1_loop --corner tt --out build/signoff/plots_ota1_loop
	$(PLOT_PYTHON) doc/plots/loop_png.py build/signoff/plots_ota1_loop/spec/ota1_loop/tt/ota1_loop_phi2.txt \
		doc/plots/ota1_loop.png --title "First OTA differential loop gain in phi2, schematic, tt"
	$(SIGNOFF) sim -j 1 $(CONFIG) ota2_loop --corner tt --out build/signoff/plots_ota2_loop
	$(PLOT_PYTHON) doc/plots/loop_png.py build/signoff/plots_ota2_loop/spec/ota2_loop/tt/ota2_loop_state2 \
		doc/plots/ota2_loop.png --title "Second OTA differential loop gain in phi2, schematic, tt"
	$(SIGNOFF) sim -j 1 $(CONFIG) model --corner $(MODEL_CORNER) --out build/signoff/plots_model
	$(PLOT_PYTHON) doc/plots/model_curves.py $(MODEL_PARAMETERS) doc/plots --corner $(MODEL_CORNER)
	$(PYTHON_EXE) doc/plots/layout_png.py build/gds/integrator1.gds doc/plots/integrator1_layout.png
	@for name in $(PLOTS); do size=$$(stat -c %s doc/plots/$$name.png) || exit 1; \
		test $$size -lt 100000 || { echo "plots: doc/plots/$$name.png is $$size bytes, over 100 kB"; exit 1; }; done

# supply current of each block in sigma-delta mode at tt, outside CI
power-by-block: rtl extract
	$(call record,power_by_block,the whole circuit at -0.25 V with each block on its own supply,\
		tests/cases/power_by_block.toml power_by_block --corner tt -j 1 --out build/signoff/power_by_block)

# datasheet results table from a sign-off run's values
RESULTS_VALUES ?= build/signoff/alster/spec/values.csv
results-table:
	python3 doc/results_table.py $(RESULTS_VALUES) --config $(CONFIG) --out doc/results_table.rst
