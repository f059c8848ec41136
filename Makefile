# Intcia build, benches and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := gain band offset teststep supply startup loop bandwidth noise
BENCH ?= gain
CORNER ?= tt

.PHONY: all build gmid typical sim unit signoff test clean

all: build

# logic for the d_cosim co-simulation
build: build/ia_ctrl.vvp

build/ia_ctrl.vvp: rtl/ia_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# sizing tables
gmid:
	$(PYTHON) sizing/gmid.py

# main job: the whole circuit at typical
typical: build
	$(SIGNOFF) sim signoff/intcia.toml $(BENCHES) --corner tt

# one bench at one corner
sim: build
	$(SIGNOFF) sim signoff/intcia.toml $(BENCH) --corner $(CORNER)

# project tests, then sign-off of every configuration
unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit signoff

clean:
	rm -rf build
