# Logeven: build, main job and tests

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STIMULUS := $(addprefix benches/stim/,element_cal.inc element_cal_twin.inc element_step.inc model_scenario.inc model_pairs.inc hold.inc exit.inc range.inc dac.inc startup.inc ripple.inc)
MISMATCH := $(addprefix benches/stim/,mismatch_hold.inc mismatch_ripple.inc)

.PHONY: all sim test signoff pytest pending gmid convergence layout logic flow model plots clean

all: build/sequencer.vvp $(STIMULUS) $(MISMATCH) build/element.gds

include mk/sequencer.mk

$(STIMULUS) &: tools/stimulus.py
	python3 tools/stimulus.py benches/stim

$(MISMATCH) &: tools/mismatch.py spice/element.spice spice/otacal.spice spice/calref.spice spice/sumamp.spice
	python3 tools/mismatch.py benches/stim

# MAIN JOB
sim: all
	$(SIGNOFF) sim signoff/logeven.toml dac --corner tt --out build/sim

# LAYOUT
layout: build/element.gds

build/element.gds: layout/element.py
	python3 layout/element.py $@

# SEQUENCER
logic:
	python3 benches/logic.py

flow:
	python3 flow/run.py

# MODEL
model: all
	$(SIGNOFF) sim signoff/logeven.toml model --corner tt --out build/model

# DATASHEET PLOTS (from the run folders of `signoff run signoff/logeven.toml`; needs matplotlib)
plots:
	python3 tools/datasheet_plots.py build/signoff/logeven/spec doc/plots

# TESTS
# The tests' own simulation runs beside the configurations, whose last runs leave cores idle.
test: all
	@$(MAKE) --no-print-directory -j 2 --output-sync=target signoff pytest
	@$(MAKE) --no-print-directory pending

# The configurations share no runs, so they run side by side; each prints its log when it ends.
signoff: all
	@$(MAKE) --no-print-directory -j $(words $(CONFIGS)) --output-sync=target $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

signoff-%:
	@echo "== $(SIGNOFF) run signoff/$*.toml"; $(SIGNOFF) run signoff/$*.toml

pytest: all
	python3 -m pytest -q -rx tests

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# RECORDED RUNS (not in CI)
gmid:
	python3 tools/gmid.py

convergence: all
	$(SIGNOFF) sim signoff/logeven.toml element_cal --corner tt -D reltol=1e-6 -D trtol=1 -D chgtol=1e-14 --out build/convergence

clean:
	rm -rf build
