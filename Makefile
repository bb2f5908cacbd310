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

.PHONY: all build test sim wake wake-slowfilter wake-kick codestep-wide pushing-2ps railstep-probe model-curves plots signoff pending clean layout extract layout-png

all: build

# Python environment
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $(PYTHON)

# Sequencer for d_cosim
$(COSIM): rtl/vco_seq.sv benches/vco_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s vco_seq_cosim benches/vco_seq_cosim.sv rtl/vco_seq.sv

# Compile the Verilog-A model
$(MODEL_OSDI): model/vco.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# Draw the core
$(CORE_GDS): layout/vco_core.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco_core.tcl < /dev/null
	test -s $@

layout: $(CORE_GDS)

# Extract and merge fingers
$(CORE_MERGED): $(CORE_GDS) cells/vco_core.spice scripts/merge_fingers.py signoff/vco_core.toml | $(PYTHON)
	signoff extract signoff/vco_core.toml vco_core -D merged_netlist=
	python3 scripts/merge_fingers.py build/extracted/vco_core.spice $@ --schematic cells/vco_core.spice

extract: $(CORE_MERGED)

# Layout picture for the docs
layout-png: $(CORE_GDS)
	test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a python with the klayout module"; exit 1; }
	$(PYTHON_EXE) scripts/layout_png.py --gds $(CORE_GDS) --out doc/vco_core_layout.png

build: $(PYTHON) $(COSIM) $(MODEL_OSDI) $(CORE_GDS) $(CORE_MERGED)

test: build
	$(PYTHON) -m pytest -v tests

# One bench at one corner
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)-$(CORNER)

# Wake at the typical corner
wake: build
	signoff sim $(CONFIG) wake --corner tt --samples 0 --out build/sim/wake-tt

signoff: build
	signoff run $(CONFIG)

# Wake with a 200 ns filter
SLOWFILTER := build/slowfilter
wake-slowfilter: build
	mkdir -p $(SLOWFILTER)
	sed '/^xrun /a cfilter_extra xrun.xdut.xbias.tail_gate vdd_macro {filter_extra}' benches/bias.sp > $(SLOWFILTER)/bias.sp
	sed '/^\.include benches\/waking_macro.spice/a cfilter_extra xdut.xbias.tail_gate vdd {filter_extra}' benches/wake.sp > $(SLOWFILTER)/wake.sp
	for corner in ss_cold ss_hot; do \
		signoff sim signoff/slowfilter/vco_slowfilter.toml bias --corner $$corner --out $(SLOWFILTER)/bias-$$corner || exit 1; \
		signoff sim signoff/slowfilter/vco_slowfilter.toml wake --corner $$corner --out $(SLOWFILTER)/wake-$$corner || exit 1; \
	done

# Wake from the kick alone
# The switch holds the tank near zero from power-up until kick_n starts to fall, so that only the kick starts the
# oscillation. It opens within the first picosecond of the 40 ps edge and shunts almost none of the kick's charge.
WAKE_KICK := build/wakekick
WAKE_KICK_CLAMP := sclamp xdut.tp xdut.tn kick_n 0 tank_clamp
wake-kick: build
	mkdir -p $(WAKE_KICK)
	sed -e '1s/.*/* Wake-up of the whole macro from the start kick alone/' \
		-e '/^\.include benches\/waking_macro.spice/a * tank held at zero until the kick' \
		-e '/^\.include benches\/waking_macro.spice/a $(WAKE_KICK_CLAMP)' \
		-e '/^\.include benches\/waking_macro.spice/a .model tank_clamp sw(vt=1.79 vh=0.005 ron=0.1 roff=1e12)' \
		benches/wake.sp > $(WAKE_KICK)/wake.sp
	grep -qx '$(WAKE_KICK_CLAMP)' $(WAKE_KICK)/wake.sp
	signoff sim signoff/wakekick/vco_wakekick.toml wake --samples 0 -j 2 --out $(WAKE_KICK)/sim

# Widest code step
CODESTEP_WIDE := build/codestep-wide
codestep-wide: build
	mkdir -p $(CODESTEP_WIDE)
	sed -e 's/^\.param code_from = 3$$/.param code_from = 0/' \
		-e 's/^\.param code_to = 4$$/.param code_to = 7/' \
		-e 's/code 3 to code 4/code 0 to code 7/' \
		-e 's/tail_code3_ma/tail_code0_ma/; s/tail_code4_ma/tail_code7_ma/' \
		-e 's/tank_code3_v/tank_code0_v/; s/tank_code4_v/tank_code7_v/' \
		-e 's/amp_ok_code4_v/amp_ok_code7_v/' \
		benches/codestep.sp > $(CODESTEP_WIDE)/codestep.sp
	grep -cx '\.param code_from = 0\|\.param code_to = 7' $(CODESTEP_WIDE)/codestep.sp | grep -qx 2
	for corner in ff_cold ss_hot; do \
		signoff sim signoff/codestep/vco_codestep.toml codestep --corner $$corner --out $(CODESTEP_WIDE)/$$corner || exit 1; \
	done

# Rail step and static slope with a 2 ps step at the slow corners
pushing-2ps: build
	signoff sim signoff/step2ps/vco_step2ps.toml pushing --out build/pushing-2ps

# Rail step split by supply path at every corner
railstep-probe: build
	signoff sim signoff/probe/vco_probe.toml probe -j 4 --out build/railstep-probe

# Model curves at every corner
MODEL_CURVES := build/model-curves
MODEL_CORNERS := tt ss_cold ss_hot ff_cold
model-curves: build
	for corner in $(MODEL_CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner --out $(MODEL_CURVES)/$$corner || exit 1; \
	done
	$(PYTHON) scripts/model_curves.py $(foreach corner,$(MODEL_CORNERS),$(MODEL_CURVES)/$(corner)/spec/model/$(corner)) \
		--out $(MODEL_CURVES) --plot doc/model_tuning.png

# Datasheet plots
RUN ?= build/signoff/vco
plots: $(PYTHON) $(MODEL_OSDI)
	$(PYTHON) scripts/plots.py $(RUN) --out doc
	$(PYTHON) scripts/model_curves.py $(foreach corner,$(MODEL_CORNERS),$(RUN)/spec/model/$(corner)) \
		--out build/plots/model --plot doc/model_tuning.png

pending:
	@cat signoff/pending

clean:
	rm -rf build

# Short benches at the crossed corners
.PHONY: crossed
crossed: build
	signoff run signoff/crossed/vco_crossed_long.toml -j 2
