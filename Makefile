# VCO macro

CONFIG  ?= signoff/vco.toml
BENCH   ?= wake
CORNER  ?= tt
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
COSIM   := build/rtl/vco_seq_cosim.vvp
CORE_GDS    := build/layout/vco_core.gds
CORE_MERGED := build/extracted/vco_core_merged.spice
MODEL_OSDI  := build/model/vco.osdi
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build test sim wake wake-slowfilter codestep-wide model-curves plots signoff pending clean layout extract layout-png

all: build

# Python environment for the measurements and their tests
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $(PYTHON)

# Sequencer with its cosimulation wrapper, loaded by ngspice's d_cosim
$(COSIM): rtl/vco_seq.sv benches/vco_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s vco_seq_cosim benches/vco_seq_cosim.sv rtl/vco_seq.sv

# Verilog-A model of the macro's frequency
$(MODEL_OSDI): model/vco.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# Core layout from the kit's device generators
$(CORE_GDS): layout/vco_core.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco_core.tcl < /dev/null
	test -s $@

layout: $(CORE_GDS)

# Magic's flat netlist of the core, then its fingers merged for the benches
$(CORE_MERGED): $(CORE_GDS) cells/vco_core.spice scripts/merge_fingers.py signoff/vco_core.toml | $(PYTHON)
	signoff extract signoff/vco_core.toml vco_core -D merged_netlist=
	python3 scripts/merge_fingers.py build/extracted/vco_core.spice $@ --schematic cells/vco_core.spice

extract: $(CORE_MERGED)

# Picture of the core layout for the docs, with the klayout module of PYTHON_EXE
layout-png: $(CORE_GDS)
	test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a python with the klayout module"; exit 1; }
	$(PYTHON_EXE) scripts/layout_png.py --gds $(CORE_GDS) --out doc/vco_core_layout.png

build: $(PYTHON) $(COSIM) $(MODEL_OSDI) $(CORE_GDS) $(CORE_MERGED)

test: build
	$(PYTHON) -m pytest -v tests

# One bench at one corner, for example: make sim BENCH=osc CORNER=ss_hot
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)-$(CORNER)

# Quick start: the whole macro waking at the typical corner
wake: build
	signoff sim $(CONFIG) wake --corner tt --samples 0 --out build/sim/wake-tt

signoff: build
	signoff run $(CONFIG)

# Wake at the slow corners with the tail filter pushed to 200 ns by a bench capacitor, outside CI
SLOWFILTER := build/slowfilter
wake-slowfilter: build
	mkdir -p $(SLOWFILTER)
	sed '/^xrun /a cfilter_extra xrun.xdut.xbias.tail_gate vdd_macro {filter_extra}' benches/bias.sp > $(SLOWFILTER)/bias.sp
	sed '/^\.include benches\/waking_macro.spice/a cfilter_extra xdut.xbias.tail_gate vdd {filter_extra}' benches/wake.sp > $(SLOWFILTER)/wake.sp
	for corner in ss_cold ss_hot; do \
		signoff sim signoff/slowfilter/vco_slowfilter.toml bias --corner $$corner --out $(SLOWFILTER)/bias-$$corner || exit 1; \
		signoff sim signoff/slowfilter/vco_slowfilter.toml wake --corner $$corner --out $(SLOWFILTER)/wake-$$corner || exit 1; \
	done

# Code step from 0 to 7 while running, every leg switching on at once, outside CI
CODESTEP_WIDE := build/codestep-wide
codestep-wide: build
	mkdir -p $(CODESTEP_WIDE)
	sed -e 's/^vcode0 .*/vcode0 code0_in 0 pwl(0 0 60n 0 60.1n {vdd})/' \
		-e 's/^vcode1 .*/vcode1 code1_in 0 pwl(0 0 60n 0 60.1n {vdd})/' \
		-e 's/^vcode2 .*/vcode2 code2_in 0 pwl(0 0 60n 0 60.1n {vdd})/' \
		-e 's/code 3 to code 4/code 0 to code 7/' \
		-e 's/tail_code3_ma/tail_code0_ma/; s/tail_code4_ma/tail_code7_ma/' \
		-e 's/tank_code3_v/tank_code0_v/; s/tank_code4_v/tank_code7_v/' \
		benches/codestep.sp > $(CODESTEP_WIDE)/codestep.sp
	grep -c 'pwl(0 0 60n 0 60.1n {vdd})' $(CODESTEP_WIDE)/codestep.sp | grep -qx 3
	for corner in ff_cold ss_hot; do \
		signoff sim signoff/codestep/vco_codestep.toml codestep --corner $$corner --out $(CODESTEP_WIDE)/$$corner || exit 1; \
	done

# Model fitted at every corner, then swept over the whole tuning range, outside CI
MODEL_CURVES := build/model-curves
MODEL_CORNERS := tt ss_cold ss_hot ff_cold
model-curves: build
	for corner in $(MODEL_CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner --out $(MODEL_CURVES)/$$corner || exit 1; \
	done
	$(PYTHON) scripts/model_curves.py $(foreach corner,$(MODEL_CORNERS),$(MODEL_CURVES)/$(corner)/spec/model/$(corner)) \
		--out $(MODEL_CURVES) --plot doc/model_tuning.png

# Datasheet plots from a sign-off run folder
RUN ?= build/signoff/vco
plots: $(PYTHON) $(MODEL_OSDI)
	$(PYTHON) scripts/plots.py $(RUN) --out doc
	$(PYTHON) scripts/model_curves.py $(foreach corner,$(MODEL_CORNERS),$(RUN)/spec/model/$(corner)) \
		--out build/plots/model --plot doc/model_tuning.png

pending:
	@cat signoff/pending

clean:
	rm -rf build

# Short benches at the crossed corners, two runs at a time
# Wake too, for example: make crossed CROSSED_BENCHES=wake CROSSED_CORNERS="ss_cold_1v9 ff_hot_1v7"
CROSSED_CONFIG  := signoff/crossed/vco_crossed.toml
CROSSED_BENCHES ?= tuning osc powerdown startup bias
CROSSED_CORNERS ?= ss_cold ss_cold_1v9 ff_hot_1v7 ss_cold_low_rc ss_hot_low_rc ff_cold_high_rc ff_hot_high_rc tt_cold tt_hot

.PHONY: crossed
crossed: build
	mkdir -p build/crossed
	for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do echo $$bench $$corner; done; done \
	| xargs -n 2 -P 2 sh -c 'echo "running $$0 at $$1"; \
	  signoff sim $(CROSSED_CONFIG) $$0 --corner $$1 --samples 0 --out build/crossed/$$0-$$1 > build/crossed/$$0-$$1.log 2>&1; \
	  echo $$? > build/crossed/$$0-$$1.exit; echo "finished $$0 at $$1"'
	$(PYTHON) signoff/crossed/summary.py $(CROSSED_CONFIG) build/crossed --benches "$(CROSSED_BENCHES)" --corners "$(CROSSED_CORNERS)"
