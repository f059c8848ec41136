# Intcia build, benches and sign-off

SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYENV := $(VENV)/installed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := gain band offset teststep supply startup loop bandwidth noise
BENCH ?= gain
CORNER ?= tt
CORES ?= $(shell nproc)

.PHONY: all build gmid typical sim unit signoff test plots review review-holdstep review-gap review-r18 clean

all: build

# Python for the measurements, plots and tests
# The benches call python3 from the PATH, so every target below runs with the
# project's environment first on it.
export PATH := $(abspath $(VENV))/bin:$(PATH)

$(PYENV): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

# logic for the d_cosim co-simulation
build: build/ia_ctrl.vvp $(PYENV)

build/ia_ctrl.vvp: rtl/ia_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# sizing tables
gmid: $(PYENV)
	$(PYTHON) sizing/gmid.py

# main job: the whole circuit at typical
typical: build
	$(SIGNOFF) sim -j $(CORES) signoff/intcia.toml $(BENCHES) --corner tt

# one bench at one corner
sim: build
	$(SIGNOFF) sim signoff/intcia.toml $(BENCH) --corner $(CORNER)

# datasheet plots from the last sign-off run
plots: $(PYENV)
	$(PYTHON) doc/plots.py --runs build/signoff/intcia --out doc/plots

# design-review runs, outside CI
REVIEW := review/intcia_review.toml

review: review-holdstep review-gap review-r18

review-holdstep: build
	$(SIGNOFF) sim $(REVIEW) holdstep_direct --corner tt,slow --at vos=0.2m,-0.2m --out build/review/holdstep-direct
	$(SIGNOFF) sim $(REVIEW) holdstep_sequence --corner tt,slow --out build/review/holdstep-sequence

review-gap: build
	rm -rf build/review/gap2 && mkdir -p build/review/gap2
	cp cells/*.sp build/review/gap2/
	patch -s -d build/review/gap2 < review/double-gap.patch
	$(SIGNOFF) sim signoff/intcia.toml teststep --corner cold,slow -D cells=build/review/gap2 --out build/review/gap2-run

review-r18: build
	$(SIGNOFF) sim $(REVIEW) r18_slow_edges --corner slow --out build/review/r18-slow-edges

# project tests, then sign-off of every configuration
unit: $(PYENV)
	$(PYTHON) -m pytest -v tests

signoff: build
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run -j $(CORES) $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit signoff

clean:
	rm -rf build
