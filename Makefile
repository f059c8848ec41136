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

.PHONY: all build gmid typical sim logic model unit signoff test plots steady-plot review review-holdstep review-gap review-devices review-walk review-hold review-soa review-startup review-crossings review-vg held-nodeset review-r18 review-rejection review-ripple review-steady clean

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
# Each bench is its own run, so that the progress shows while the band bench
# takes its 20 minutes.
typical: build gds
	@echo "== $(words $(BENCHES)) benches at tt, $(CORES) at a time, runs in build/typical"
	@rm -rf build/typical && mkdir -p build/typical
	@$(MAKE) --no-print-directory -k -j $(CORES) $(addprefix typical-,$(BENCHES))
	@echo "== rows at tt"
	@cat $(foreach bench,$(BENCHES),build/typical/$(bench)/spec/table.md) | grep -v '^| Row \|^|---'

typical-%:
	@mkdir -p build/typical
	@echo "== $* at tt: started at $$(date +%T)"
	@$(SIGNOFF) sim -j 1 signoff/intcia.toml $* --corner tt --out build/typical/$* > build/typical/$*.log 2>&1 \
		|| { echo "== $* at tt: failed at $$(date +%T), see build/typical/$*.log"; exit 1; }
	@echo "== $* at tt: done at $$(date +%T)"
	@grep '^row ' build/typical/$*.log || { echo "== $*: no row in build/typical/$*.log"; exit 1; }

# one bench at one corner
sim: build gds
	$(SIGNOFF) sim signoff/intcia.toml $(BENCH) --corner $(CORNER)

# control logic bench and reset test, on one core
logic:
	$(SIGNOFF) sim -j 1 signoff/intcia.toml logic --out build/logic-run

# model against the transistors at one corner
model: build gds
	$(SIGNOFF) sim signoff/intcia.toml model --corner $(CORNER) --out build/model-run

# datasheet plots from the last sign-off run
plots: $(PYENV)
	$(PYTHON) doc/plots.py --runs build/signoff/intcia --out doc/plots

# steady-state plot from one replay of review-steady, for example
# make steady-plot STEADY=build/review/steady/slow_sample_14 STEADY_RUN="the 45 ms replay of slow sample 14"
steady-plot: $(PYENV)
	test -n "$(STEADY)" || { echo "steady-plot: set STEADY to a replay folder"; exit 1; }
	$(PYTHON) doc/plots.py --steady $(STEADY)/wave.dat --steady-run "$(STEADY_RUN)" --out doc/plots

# design-review runs, outside CI
REVIEW := review/intcia_review.toml

review: review-holdstep review-gap review-devices review-walk review-hold review-soa review-startup review-crossings review-vg review-r18 review-rejection review-ripple review-steady

review-holdstep: build
	$(SIGNOFF) sim $(REVIEW) holdstep_direct --corner tt,slow --at vos=0.2m,-0.2m --out build/review/holdstep-direct
	$(SIGNOFF) sim $(REVIEW) holdstep_sequence --corner tt,slow --out build/review/holdstep-sequence

review-devices: build
	$(SIGNOFF) sim -j $(CORES) $(REVIEW) held_devices --schematic --corner tt,slow,fast,cold --out build/review/held-devices

review-walk: build
	$(SIGNOFF) sim -j $(CORES) $(REVIEW) walk --corner tt,slow --out build/review/walk

review-hold: build
	$(SIGNOFF) sim $(REVIEW) hold_long --corner fast --at temp=70 --at vdd=1.08 --out build/review/hold-long

# count the kit's safe-operating-area warnings
review-soa: build
	$(SIGNOFF) sim $(REVIEW) soa --corner fast --out build/review/soa
	@echo "soa_warnings = $$(grep -c 'has exceeded' build/review/soa/spec/soa/fast/run.log)"

review-startup: build
	$(SIGNOFF) sim -j $(CORES) $(REVIEW) startup_long --corner slow,cold --samples 2 --out build/review/startup-long

# cold is the slow and cold crossing, and runs in sign-off
review-crossings: build
	$(SIGNOFF) sim -j $(CORES) $(REVIEW) devices loop noise bandwidth supply --corner fast_hot,slow_passives_low,fast_passives_high,sf_hot,fs_hot --out build/review/crossings

# nodeset of the held testbenches, from schematic operating points
held-nodeset: build
	$(SIGNOFF) sim -j 2 $(REVIEW) held_opdump --schematic --corner slow,fast --out build/review/held-opdump
	$(PYTHON) benches/held_nodeset.py

review-gap: build
	rm -rf build/review/gap2 && mkdir -p build/review/gap2
	cp cells/*.sp build/review/gap2/
	patch -s -d build/review/gap2 < review/double-gap.patch
	$(SIGNOFF) sim signoff/intcia.toml teststep --corner cold,slow -D cells=build/review/gap2 --out build/review/gap2-run

review-vg: build
	$(SIGNOFF) sim $(REVIEW) vg_level --corner tt,slow,fast,cold --out build/review/vg-level
	$(SIGNOFF) sim -j 1 $(REVIEW) vg_match --corner cold,slow --samples 20 --at side=1,0 --out build/review/vg-match
	$(PYTHON) review/vg_difference.py build/review/vg-match/spec

# datasheet rejection and input impedance at tt
review-rejection: build gds
	$(SIGNOFF) sim -j 2 $(REVIEW) cmrr psrr --corner tt --out build/review/rejection
	$(SIGNOFF) sim -j 3 $(REVIEW) cmrr --corner tt --samples 3 --out build/review/rejection-mismatch

# OTA offset over the mismatch run, then the steady ripple with the worst one
review-ripple: build gds
	$(SIGNOFF) sim -j $(CORES) $(REVIEW) ota_offset --corner cold,slow --samples 20 --out build/review/ota-offset
	$(SIGNOFF) sim $(REVIEW) ripple_long --corner cold --at vos=0.42m,-0.42m --out build/review/ripple-long

# steady state of the three worst offset samples of the last sign-off run
# The replays copy each run's deck and take it to 45 ms, so the sign-off run
# (make signoff) must come first.
review-steady: build
	$(PYTHON) review/steady.py --runs build/signoff/intcia --corners tt slow --worst 3 --stop 45e-3 \
		--window 8.75e-3 --late 42e-3 --out build/review/steady -j $(CORES)

review-r18: build
	$(SIGNOFF) sim $(REVIEW) r18_slow_edges --corner slow --out build/review/r18-slow-edges

# ten-second ECG records on the model, with each corner's parameters and worst offset
# vg_match runs on the schematic, because its held operating points fail on the
# extracted core. vg_difference.py exits with 1 when an offset misses its 0.5 mV
# budget, which must not stop the records, so only a higher status does.
.PHONY: ecg

ecg: build gds
	rm -rf build/ecg
	$(SIGNOFF) sim -j $(CORES) $(REVIEW) model_parameters --corner tt,slow,fast,cold --out build/ecg/parameters
	$(SIGNOFF) sim -j $(CORES) $(REVIEW) vg_match --schematic --corner tt,slow,fast,cold --samples 20 --at side=1,0 --out build/ecg/offsets
	$(PYTHON) review/vg_difference.py build/ecg/offsets/spec > build/ecg/offsets.txt; \
		status=$$?; cat build/ecg/offsets.txt; test $$status -le 1
	$(PYTHON) model/ecg.py --parameters build/ecg/parameters/spec --offsets build/ecg/offsets.txt \
		--plot doc/plots/ecg_record.png --run build/ecg

# project tests, then sign-off of every configuration
unit: $(PYENV)
	$(PYTHON) -m pytest -v tests

signoff: build gds
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run -j $(CORES) $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit rules signoff

clean:
	rm -rf build

# drawn OTA core and ripple-reduction loop
# The kit's PCells need the klayout module of the EDA Python in PYTHON_EXE.
LAYOUTS := ia_ota ia_rrl
LAYOUT_GDS := $(LAYOUTS:%=build/gds/%.gds)

.PHONY: gds png rules

gds: $(LAYOUT_GDS)

build/gds/%.gds: layout/%.py layout/rows.py layout/pcell.py $(PYENV)
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set"; exit 1; }
	@mkdir -p build/gds
	$(PYTHON) layout/$*.py $@

# layout pictures for the docs
png: $(LAYOUTS:%=doc/plots/%_layout.png)

doc/plots/%_layout.png: build/gds/%.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

# latch-up reach and wide-line spacing, outside the kit's deck
rules: $(LAYOUT_GDS)
	$(foreach cell,$(LAYOUTS),$(PYTHON_EXE) layout/check_rules.py build/gds/$(cell).gds $(cell) &&) true

# control logic through the stock OpenROAD flow
FLOW_GDS := build/flow/results/ihp-sg13g2/ia_ctrl/base/6_final.gds
FLOW_SOURCES := rtl/ia_ctrl.sv flow/config.mk flow/ia_ctrl.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/report.tcl flow/flow.py

.PHONY: flow flow-png

flow: $(PYENV)
	$(SIGNOFF) sim signoff/intcia.toml flow --out build/flow-run

$(FLOW_GDS): $(FLOW_SOURCES)
	python3 flow/flow.py

# routed layout picture
flow-png: doc/plots/ia_ctrl_layout.png

doc/plots/ia_ctrl_layout.png: $(FLOW_GDS) layout/png.py
	klayout -zz -r layout/png.py -rd gds=$(FLOW_GDS) -rd png=$@ -rd hide=126,134 -rd labels=0 -rd width=800 -rd height=800
