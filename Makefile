SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# PYTHON
# Every target runs the Python of a virtual environment made from
# requirements.txt, so that an externally managed system Python does not
# matter. It comes first on PATH, also for signoff's post commands.
VENV := build/venv
VENV_STAMP := $(VENV)/installed
export PATH := $(abspath $(VENV))/bin:$(PATH)
PYTHON := $(abspath $(VENV))/bin/python3

.PHONY: all venv rtl layout merged plots sim blocks mismatch monitor-mismatch long-train ripple-currents crossings unit signoff test clean

all: rtl

$(VENV_STAMP): requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV_STAMP)

# RTL
build/rtl/sequencer: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

build/rtl/clock.vec: jalstim/clock.py | $(VENV_STAMP)
	mkdir -p build/rtl
	$(PYTHON) -m jalstim.clock $@ 20

rtl: build/rtl/sequencer build/rtl/clock.vec

# LAYOUT
# Each script in layout/ draws one block from the kit's device generators and
# writes CELL.mag and CELL.gds in the folder that Magic starts in.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null
	test -s $@

layout: $(LAYOUTS)

# Magic's extraction of each drawn block with the schematic's fingers merged
# back, which the whole-circuit benches simulate (the extracted key in
# signoff/jalstim.toml). Each block's own configuration checks Magic's.
MERGED := $(patsubst layout/%.tcl,build/merged/%.spice,$(wildcard layout/*.tcl))

build/merged/%.spice: build/layout/%.gds circuits/%.spice jalstim/fingers.py | $(VENV_STAMP)
	mkdir -p build/merged
	$(SIGNOFF) extract signoff/$*.toml $* > build/merged/$*.log
	$(PYTHON) -m jalstim.fingers $* build/extracted/$*.spice circuits/$*.spice $@

merged: $(MERGED)

# MAIN JOB
# Six cycles at 1 mA from +100 mV on the whole circuit at the typical corner.
# A drawn block is simulated from its layout, so the layout is built too.
sim: rtl layout merged
	$(SIGNOFF) sim signoff/jalstim.toml train --corner tt --at istim=1e-3 --at offset=0.1

# BLOCK BENCHES
BLOCK_BENCHES := hbridge_block lsup_block vddok_block sag_block subtractor_block deadzone_block hold_block
CORNER ?= tt
blocks: $(VENV_STAMP)
	@set -e; for bench in $(BLOCK_BENCHES); do \
		$(SIGNOFF) sim benches/blocks/blocks.toml $$bench --corner $(CORNER) -j 2; \
	done

# MISMATCH
# Outside CI: the dead-zone bench with 200 samples at each of two seeds. The ranges
# and spreads go to build/mismatch/deadzone.txt.
MISMATCH_SEEDS := 1 2
MISMATCH_SAMPLES := 200
MISMATCH_JOBS ?= 2
mismatch: rtl layout merged
	mkdir -p build/mismatch
	@set -e; for seed in $(MISMATCH_SEEDS); do \
		echo "== deadzone, $(MISMATCH_SAMPLES) samples, seed $$seed"; \
		$(SIGNOFF) sim signoff/jalstim.toml deadzone --corner tt --samples $(MISMATCH_SAMPLES) \
			--seed $$seed -j $(MISMATCH_JOBS) --out build/mismatch/seed$$seed > build/mismatch/seed$$seed.log; \
	done
	$(PYTHON) -m jalstim.spread $(MISMATCH_SAMPLES) \
		$(foreach seed,$(MISMATCH_SEEDS),build/mismatch/seed$(seed)/spec/values.csv) > build/mismatch/deadzone.txt
	cat build/mismatch/deadzone.txt

# SUPPLY MONITOR MISMATCH
# Outside CI: the trip and warning levels of 240 mismatch samples at each
# corner and at ff, 70 C with both supplies low, into
# build/monitor_mismatch/levels.txt. A sample that lacks a level fails the target.
MONITOR_CORNERS := tt ss_cold ff_hot ff_hot_low_supply
MONITOR_SAMPLES := 240
MONITOR_JOBS ?= 2
monitor-mismatch: $(VENV_STAMP)
	mkdir -p build/monitor_mismatch
	@status=0; for corner in $(MONITOR_CORNERS); do \
		echo "== monitor_levels, $(MONITOR_SAMPLES) samples, $$corner"; \
		$(SIGNOFF) sim benches/blocks/blocks.toml monitor_levels --corner $$corner --samples $(MONITOR_SAMPLES) \
			-j $(MONITOR_JOBS) --out build/monitor_mismatch/$$corner > build/monitor_mismatch/$$corner.log || status=1; \
	done; \
	$(PYTHON) -m jalstim.levels $(foreach corner,$(MONITOR_CORNERS),build/monitor_mismatch/$(corner)) \
		> build/monitor_mismatch/levels.txt || status=1; \
	cat build/monitor_mismatch/levels.txt; exit $$status

# LONG TRAINS
# Outside CI: the model over 10,000 frames at each current, one channel for each
# sample of the mismatch runs above, with the sampled noise of the noise bench.
# The model's parameters come from a model bench run at tt. The result goes to
# build/long_train/result.txt, and the target fails if a residual passes 8 nC.
LONG_FRAMES := 10000
MISMATCH_VALUES := $(foreach seed,$(MISMATCH_SEEDS),build/mismatch/seed$(seed)/spec/values.csv)

# The mismatch runs take hours, so a target that reads them never starts them.
$(MISMATCH_VALUES):
	@echo "$@ is missing: run make mismatch" >&2; exit 1

long-train: rtl layout merged $(MISMATCH_VALUES)
	mkdir -p build/long_train
	$(SIGNOFF) sim signoff/jalstim.toml model --corner tt --out build/long_train/model > build/long_train/model.log
	$(SIGNOFF) sim signoff/jalstim.toml noise --corner tt --out build/long_train/noise > build/long_train/noise.log
	$(PYTHON) -m jalstim.long_train build/long_train/model/spec/model/tt/model_parameters.json \
		build/long_train/noise/spec/noise/tt/post.log $(LONG_FRAMES) $(MISMATCH_VALUES) > build/long_train/result.txt; \
		status=$$?; cat build/long_train/result.txt; exit $$status

# DATASHEET PLOTS
# Outside CI: the model bench at every corner, the engine bench with 30 mismatch
# samples and a picture of each drawn block, made into doc/plots/*.png. The
# dead-zone distribution comes from the mismatch runs above.
PLOT_CORNERS := tt ss_cold ff_hot
plots: rtl layout merged $(MISMATCH_VALUES)
	mkdir -p build/plots
	@set -e; for corner in $(PLOT_CORNERS); do \
		echo "== model at $$corner"; \
		$(SIGNOFF) sim signoff/jalstim.toml model --corner $$corner --out build/plots/model_$$corner > build/plots/model_$$corner.log; \
	done
	$(SIGNOFF) sim signoff/jalstim.toml engine --corner tt --samples 30 -j 4 --out build/plots/engine > build/plots/engine.log
	@set -e; for gds in $(LAYOUTS); do \
		klayout -zz -rd gds=$$gds -rd png=build/plots/$$(basename $$gds .gds).png -r doc/layout/picture.py; \
	done
	$(PYTHON) -m jalstim.plots build/plots doc/plots $(MISMATCH_VALUES)

# RIPPLE AT BOTH CURRENTS
# Outside CI: the ripple bench's 200 uA and 1 mA groups at the corners of its
# row, into build/ripple_currents/CORNER.log. Each corner starts its twelve
# single-thread runs at once.
RIPPLE_CORNERS := tt ss_cold
ripple-currents: rtl layout merged
	mkdir -p build/ripple_currents
	@status=0; for corner in $(RIPPLE_CORNERS); do \
		echo "== ripple at 200 uA and 1 mA, $$corner"; \
		$(SIGNOFF) sim benches/long.toml ripple_currents --corner $$corner \
			--out build/ripple_currents/$$corner > build/ripple_currents/$$corner.log 2>&1 || status=1; \
		cat build/ripple_currents/$$corner.log; \
	done; exit $$status

# CORNER CROSSINGS
# Each block's shortest bench at every crossing in benches/blocks/blocks.toml,
# one run at a time, into build/crossings.md. Failed runs stay in the table and
# make the target fail.
CROSSING_BENCHES ?= $(BLOCK_BENCHES)
crossings: $(VENV_STAMP)
	mkdir -p build
	$(PYTHON) -m jalstim.crossings build/crossings.md $(CROSSING_BENCHES)

# CHECKS
unit: $(VENV_STAMP)
	$(PYTHON) -m pytest -q tests

# Every configuration runs, also after one has failed.
signoff: rtl layout merged
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# The open items are printed at the end of every run, failed or passed.
test:
	@status=0; \
	$(MAKE) --no-print-directory unit signoff || status=$$?; \
	printf '\n== Open items (signoff/pending)\n'; \
	if [ ! -f signoff/pending ]; then echo "signoff/pending is missing" >&2; status=1; \
	elif [ -s signoff/pending ]; then cat signoff/pending; \
	else echo "none"; fi; \
	exit $$status

clean:
	rm -rf build
