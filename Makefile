SIGNOFF ?= signoff
CONFIG := signoff/alster.toml
CORNER ?= tt
BENCHES := int1_settle ota1_loop ota2_loop startup int1_offset clockgen comparator bootswitch incremental sd_mode

.PHONY: all rtl logic test convert signoff $(BENCHES) incremental-full-scale crossings loop-at-swing layout extract plots-layout clean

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

$(BENCHES): rtl extract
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
