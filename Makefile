CORNER ?= tt
MODE ?= fast
BENCH ?= func
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PDK_ROOT ?= /opt/pdk
VENV := build/venv
export PDK_ROOT
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# a process name (ss) selects every corner of that process
CORNERS := $(shell sed -n 's/^name = "\(\($(CORNER)\)\(_[a-z]*\)\?\)"$$/\1/p' signoff/righolt.limits.toml)
# only decks that use {fast} take the range
RANGE = $(if $(shell grep -l '{fast' benches/$(BENCH).sp 2>/dev/null),--at fast=$(FAST_AT))
FAST_AT := $(if $(filter fast,$(MODE)),1,$(if $(filter slow,$(MODE)),0,$(error MODE must be fast or slow)))

.PHONY: sim test unit rtl layout layout-png setup clean crossings

sim: setup rtl layout
	@test -n "$(CORNERS)" || { echo "no corner named $(CORNER)"; exit 1; }
	@for corner in $(CORNERS); do \
	    signoff sim signoff/righolt.toml $(BENCH) --corner $$corner $(RANGE) || exit 1; \
	done

# each block's shortest bench at the crossings of the specification's ranges,
# from a scratch configuration; make -j2 crossings runs two at once
CROSSINGS := $(shell python3 scripts/crossings.py --names)
CROSSING_BENCHES := stack.fast stack.slow switch.fast loop.fast loop.slow func.fast func.slow pd.fast
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner).$(bench).txt))

# a missed row is a result here: every run is kept with its exit status,
# and the target fails at the end if any run missed a row or gave no value
crossings: build/crossings/figures.txt
	@if grep -q '^exit status [1-9]' $<; then \
	    echo "crossings: some runs missed a row or gave no value, see $<"; exit 1; \
	fi

build/crossings/figures.txt: $(CROSSING_RUNS)
	cat $^ > $@

build/crossings.toml: scripts/crossings.py
	mkdir -p build
	python3 scripts/crossings.py $@

# pd and switch take no range parameter
build/crossings/%.txt: build/crossings.toml build/rtl/righolt_seq.spice signoff/righolt.toml \
        $(wildcard circuits/*.spice benches/*.sp benches/*.spice righolt/*.py) | setup
	@mkdir -p build/crossings
	signoff sim build/crossings.toml $(word 2,$(subst ., ,$*)) --corner $(word 1,$(subst ., ,$*)) -j 1 \
	    $(if $(filter pd switch,$(word 2,$(subst ., ,$*))),,--at fast=$(if $(filter fast,$(word 3,$(subst ., ,$*))),1,0)) \
	    --out build/crossings/$* > $@.part; echo "exit status $$?" >> $@.part
	mv $@.part $@

test: unit rtl layout
	@for config in $(CONFIGS); do \
	    signoff run $$config || exit 1; \
	done

unit: setup
	python3 -m pytest -q tests

rtl: build/rtl/righolt_seq.spice

build/rtl/righolt_seq.v: rtl/righolt_seq.sv rtl/synth.tcl
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -c rtl/synth.tcl

build/rtl/righolt_seq.spice: build/rtl/righolt_seq.v scripts/seq_spice.py
	python3 scripts/seq_spice.py $< $@

# rerun on every call, because a fault patches the script in a copy
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/righolt_stage1.tcl > build/layout/magic.log 2>&1 || { tail -5 build/layout/magic.log; exit 1; }

# the picture needs a Python with the klayout module, which the sign-off does not
layout-png: layout
	$(or $(PYTHON_EXE),python3) layout/png.py build/layout/righolt_stage1.gds build/layout/righolt_stage1.png

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build

# block characterisation at every corner and range from a scratch
# configuration, collected into the committed model table; make -j2 model
# runs two corners at once
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
MODEL_RUNS := $(foreach corner,$(MODEL_CORNERS),$(foreach range,fast slow,build/model/$(corner).$(range)/done))

.PHONY: model
model: $(MODEL_RUNS)
	python3 -m righolt.characterise collect build/model righolt/model_table.toml

build/model.toml: righolt/characterise.py righolt/model.py | setup
	mkdir -p build
	python3 -m righolt.characterise config $@

build/model/%/done: build/model.toml build/rtl/righolt_seq.spice signoff/righolt.toml \
        $(wildcard circuits/*.spice benches/*.sp benches/*.spice righolt/*.py) | setup layout
	signoff sim build/model.toml parameters_$(word 2,$(subst ., ,$*)) --corner $(word 1,$(subst ., ,$*)) -j 1 \
	    --out build/model/$*
	touch $@
