PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl sim blocks unit signoff test clean

all: rtl

# RTL
build/rtl/sequencer: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

build/rtl/clock.vec: jalstim/clock.py
	mkdir -p build/rtl
	$(PYTHON) -m jalstim.clock $@ 20

rtl: build/rtl/sequencer build/rtl/clock.vec

# MAIN JOB
# Six cycles at 1 mA from +100 mV on the whole circuit at the typical corner.
sim: rtl
	$(SIGNOFF) sim signoff/jalstim.toml train --corner tt --at istim=1e-3 --at offset=0.1

# BLOCK BENCHES
BLOCK_BENCHES := hbridge_block lsup_block vddok_block subtractor_block deadzone_block hold_block
CORNER ?= tt
blocks:
	@set -e; for bench in $(BLOCK_BENCHES); do \
		$(SIGNOFF) sim benches/blocks/blocks.toml $$bench --corner $(CORNER); \
	done

# CHECKS
unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config; \
	done

test: unit signoff

clean:
	rm -rf build
