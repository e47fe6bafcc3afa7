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

rtl: build/rtl/righolt_seq.spice build/rtl/righolt_seq.vvp

build/rtl/righolt_seq.v: rtl/righolt_seq.sv rtl/synth.tcl
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -c rtl/synth.tcl

build/rtl/righolt_seq.spice: build/rtl/righolt_seq.v rtl/spice.tcl
	TMPDIR=/tmp yosys -q -l build/rtl/spice.log -c rtl/spice.tcl

# the RTL that the release-only benches run through d_cosim
build/rtl/righolt_seq.vvp: rtl/righolt_seq.sv benches/righolt_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s righolt_seq_cosim $^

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

# the sequencer's testbench and reset test, and its OpenROAD flow, through signoff
.PHONY: seq-bench seq-flow

seq-bench: setup rtl
	signoff sim signoff/righolt.toml seq_bench -j 1 --out build/seq_bench

seq-flow: setup
	signoff sim signoff/righolt.toml seq_flow -j 1 --out build/seq_flow

# the datasheet, from the last sign-off run (RUN= names another) and the
# datasheet's own droop and loop-gain runs; MODEL_CMD=none marks the model's
# section as not built instead of failing
RUN ?= build/signoff/righolt
MODEL_CMD ?= python3 -m righolt.model
SHEET := build/datasheet
# ff_cold is left out: ngspice's smallest step is 1e-11 of the droop deck's
# 1 s largest step, and the sequencer's release needs less than that there
# the slow range is left out too: its output common mode is still 0.1 V off
# at the deck's 10 us reference, so the time within 0.1% is its settling
SHEET_RUNS := $(foreach run,tt_fast ss_cold_fast ss_hot_fast ff_hot_fast,$(SHEET)/droop/$(run)/checkout.txt) \
    $(foreach run,tt_fast tt_slow,$(SHEET)/loop/$(run)/checkout.txt)
SHEET_COMMAND := make datasheet$(if $(filter-out build/signoff/righolt,$(RUN)), RUN=$(RUN))$(if $(filter none,$(MODEL_CMD)), MODEL_CMD=none)

.PHONY: datasheet
datasheet: | setup
	@test -f $(RUN)/report.json || { echo "datasheet: no sign-off run in $(RUN); run make test first, or give RUN=folder"; exit 1; }
	$(MAKE) --no-print-directory $(SHEET_RUNS)
	python3 scripts/datasheet.py --run $(RUN) --droop $(SHEET)/droop --loop $(SHEET)/loop \
	    --model "$(MODEL_CMD)" --command "$(SHEET_COMMAND)"

$(SHEET)/benches.toml: scripts/sheet_benches.py benches/loop.sp
	python3 scripts/sheet_benches.py $(SHEET)

# the stamp names the checkout that a run simulated; it is taken before the
# run and moved into place only when the run has passed
$(SHEET)/%/checkout.txt: $(SHEET)/benches.toml build/rtl/righolt_seq.spice signoff/righolt.toml \
        $(wildcard circuits/*.spice benches/*.sp benches/*.spice) | setup layout
	rm -rf $(@D) && mkdir -p $(SHEET)/stamps
	{ git rev-parse HEAD; git status --porcelain -- circuits benches rtl layout signoff/*.toml scripts/sheet_benches.py; } \
	    > $(SHEET)/stamps/$(subst /,.,$*)
	signoff sim $(SHEET)/benches.toml $(if $(filter droop/%,$*),droop,loop_ac) -j 1 \
	    --corner $(patsubst %_fast,%,$(patsubst %_slow,%,$(notdir $*))) \
	    --at fast=$(if $(filter %_fast,$*),1,0) --out $(@D)
	mv $(SHEET)/stamps/$(subst /,.,$*) $@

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
