# misty-lens: benches, measurement tests and sign-off

PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

CROSSED := ss_fast_supply,ff_slow_supply,sf_hot,sf_cold,fs_hot,fs_cold,ss_low_passives,ff_high_passives

.PHONY: all setup eye-typ eye-long crossed-corners test check layout layout-plot stimulus plots datasheet model-typ clean

all: eye-typ

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

setup: $(VENV)/.done
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v openvaf >/dev/null || { echo "openvaf is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }

eye-typ: setup
	signoff sim signoff/misty_lens.toml eye --corner tt

# the model bench alone at tt: the blocks' parameters, then the model's AC, PRBS15 and acquisition runs
model-typ: setup layout
	signoff sim signoff/misty_lens.toml model --corner tt

# PRBS15 across the period's wrap, about 6 minutes of one core per corner; recorded in doc/eye_long.md
eye-long: setup
	signoff sim runs/eye_long.toml eye_long --corner tt,ss_hot -j 2 --out build/eye_long

# every short bench at the crossings of the specification's ranges; recorded in doc/crossed_corners.md
crossed-corners: setup
	signoff sim runs/crossed.toml ac stability supply startup eye offset --corner $(CROSSED) -j $(JOBS) --out build/crossed

test: setup
	$(VENV)/bin/python -m pytest -q tests

check: test layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

layout: build/layout/tia.gds

# Magic stops at the first Tcl error without writing the GDS, so a missing GDS is the failure.
build/layout/tia.gds: layout/tia.tcl
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "layout: $@ was not written"; exit 1; }

layout-plot: doc/tia_layout.png

doc/tia_layout.png: build/layout/tia.gds doc/layout_plot.py
	$(KLAYOUT_PYTHON) doc/layout_plot.py build/layout/tia.gds $@

stimulus: setup
	$(VENV)/bin/python -m misty_lens.prbs benches/stimulus

plots: setup
	$(VENV)/bin/pip install --quiet matplotlib
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python doc/plots.py

# after make check and make eye-long
datasheet: plots
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python doc/datasheet.py

clean:
	rm -rf build spec
