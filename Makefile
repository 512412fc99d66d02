# misty-lens: benches, measurement tests and sign-off

PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

CROSSED := ss_fast_supply,ff_slow_supply,sf_hot,sf_cold,fs_hot,fs_cold,ss_low_passives,ff_high_passives

comma := ,

.PHONY: all setup eye-typ eye-long crossed-corners input-range corner-grid test check layout extraction layout-plot stimulus plots datasheet model-typ los-correction clean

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

# one eye run at tt on the extracted TIA; the mismatch samples of eye_width_mismatch stay out
eye-typ: setup layout extraction
	signoff sim signoff/misty_lens.toml eye --corner tt --samples 0 --out build/eye_typ

# the model bench alone at tt: the blocks' parameters, then the model's AC, PRBS15 and acquisition runs
model-typ: setup layout extraction
	signoff sim signoff/misty_lens.toml model --corner tt

# PRBS15 across the period's wrap at every locked corner, 6 to 10 minutes of one core each; recorded in doc/eye_long.md
eye-long: setup
	signoff sim runs/eye_long.toml eye_long --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/eye_long

# every short bench at the crossings of the specification's ranges; recorded in doc/crossed_corners.md
crossed-corners: setup
	signoff sim runs/crossed.toml ac stability supply startup eye offset --corner $(CROSSED) -j $(JOBS) --out build/crossed

# ac, stability and startup at 60 crossings: every process and passive corner at both supply and temperature ends,
# about 6 minutes on 3 cores, recorded in doc/crossed_corners.md
corner-grid: setup
	signoff sim runs/grid.toml ac stability startup -j 3 --out build/grid --at vdd=1.71,1.89 --at temp=0,100 \
		--corner tt_rc_typ,tt_rc_low,tt_rc_high,ss_rc_typ,ss_rc_low,ss_rc_high,ff_rc_typ,ff_rc_low,ff_rc_high,sf_rc_typ,sf_rc_low,sf_rc_high,fs_rc_typ,fs_rc_low,fs_rc_high

# the largest average and smallest peak-to-peak light with an open eye, coarse sweeps and then fine ones at each
# corner's edge, about 30 minutes of two cores; recorded in doc/input_range.md
RANGE_CORNERS := tt,ss_hot,ss_cold,ff_cold
RANGE_AVERAGES := 8,12,16,18,20,22,24,28,32
RANGE_SWINGS := 4,3,2,1.7,1.4,1.2,1,0.7
RANGE_QUIET_SWINGS := 4,1,0.6,0.45,0.35,0.3,0.25,0.18
RANGE_SIM := signoff sim runs/input_range.toml input_range -j 2

# A void run makes signoff sim exit 1 and counts as a closed eye, so only 2 (nothing run) stops here. The table
# step fails on a missing or garbled run.
input-range: setup layout
	rm -rf build/input_range
	mkdir -p build/input_range
	$(RANGE_SIM) --corner $(RANGE_CORNERS) --at average_ua=$(RANGE_AVERAGES) --out build/input_range/average >build/input_range/average.txt || test $$? -eq 1
	$(RANGE_SIM) --corner $(RANGE_CORNERS) --at swing_ua=$(RANGE_SWINGS) --out build/input_range/swing >build/input_range/swing.txt || test $$? -eq 1
	$(RANGE_SIM) --corner $(RANGE_CORNERS) --at swing_ua=$(RANGE_QUIET_SWINGS) --at ripple_mv=0 --out build/input_range/quiet >build/input_range/quiet.txt || test $$? -eq 1
	@for corner in $$(echo $(RANGE_CORNERS) | tr , ' '); do \
		for sweep in average swing quiet; do \
			points=$$($(VENV)/bin/python -m misty_lens.input_range refine build/input_range $$sweep $$corner) || exit 1; \
			test -z "$$points" && continue; \
			echo "== $$sweep at $$corner: $$points"; \
			$(RANGE_SIM) --corner $$corner --at $$points --out build/input_range/$${sweep}_$$corner >build/input_range/$${sweep}_$$corner.txt; \
			test $$? -le 1 || exit 1; \
		done; \
	done
	signoff sim signoff/misty_lens.toml ac --corner $(RANGE_CORNERS) -j 2 --out build/input_range/ac >build/input_range/ac.txt
	$(VENV)/bin/python -m misty_lens.input_range table build/input_range --corners $(RANGE_CORNERS) >build/input_range/input_range.md
	cat build/input_range/input_range.md

test: setup
	$(VENV)/bin/python -m pytest -q tests

# The small configurations run first, then the two large ones in turn, each on every core, so no more simulations
# run at once than the machine has cores. Side by side on two cores, misty_lens alone would hold one core for over
# 100 minutes. Each configuration's CPU time is that of signoff and every process it waited for.
LARGE_CONFIGS := signoff/misty_lens.toml signoff/array.toml
CHECK_ORDER := $(filter-out $(LARGE_CONFIGS),$(CONFIGS)) $(filter $(LARGE_CONFIGS),$(CONFIGS))

check: test layout extraction
	@rm -rf build/check
	@mkdir -p build/check
	@echo "== make check: $(JOBS) cores, in turn: $(CHECK_ORDER)"
	@$(foreach config,$(CHECK_ORDER),$(call check_one,$(config));)
	@failed=0; cpu=0; wall=0; \
	for config in $(CHECK_ORDER); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config -j $(JOBS) ($$(cat build/check/$$name.seconds) s wall, $$(cat build/check/$$name.cpu) CPU minutes)"; \
		cat build/check/$$name.log; \
		test "$$(cat build/check/$$name.status)" = 0 || failed=1; \
		test -s build/check/$$name.cpu || { echo "no CPU time was read for $$config"; failed=1; continue; }; \
		cpu=$$(awk -v a=$$cpu -v b=$$(cat build/check/$$name.cpu) "BEGIN {print a + b}"); \
		wall=$$(( wall + $$(cat build/check/$$name.seconds) )); \
	done; \
	echo "== sign-off: $$wall s wall, $$cpu CPU minutes on $(JOBS) cores"; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$failed

check_name = $(basename $(notdir $(1)))
define check_one
( start=$$(date +%s); \
  signoff run $(1) -j $(JOBS) >build/check/$(call check_name,$(1)).log 2>&1; \
  echo $$? >build/check/$(call check_name,$(1)).status; \
  echo $$(( $$(date +%s) - start )) >build/check/$(call check_name,$(1)).seconds; \
  times >build/check/$(call check_name,$(1)).times; \
  tail -n 1 build/check/$(call check_name,$(1)).times | $(VENV)/bin/python -m misty_lens.cpu_minutes >build/check/$(call check_name,$(1)).cpu )
endef

# The loss-of-signal detector's corrections for data with ripple, from the los_waveform bench at every locked
# corner (about 2 minutes of one core each); los_levels reads them and los_correction_current checks them
LOS_CORNERS := tt,ss_hot,ss_cold,ff_cold
los-correction: setup layout extraction
	rm -rf build/los_correction
	signoff sim signoff/misty_lens.toml los_waveform --corner $(LOS_CORNERS) -j $(JOBS) --out build/los_correction || test $$? -eq 1
	$(VENV)/bin/python -m misty_lens.loss_of_signal table $(addprefix build/los_correction/spec/los_waveform/,$(subst $(comma), ,$(LOS_CORNERS))) --out benches/los_correction.csv

layout: build/layout/tia.gds

# Magic stops at the first Tcl error without writing the GDS, so a missing GDS is the failure.
build/layout/tia.gds: layout/tia.tcl
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "layout: $@ was not written"; exit 1; }

# The receiver's and the array's benches simulate Magic's extraction with its parallel fingers merged, which runs
# about three times as fast as the finger-by-finger netlist. signoff/tia.toml keeps Magic's own.
extraction: build/extracted/tia_merged.spice

build/extracted/tia_merged.spice: build/layout/tia.gds misty_lens/extraction.py $(VENV)/.done
	signoff extract signoff/tia.toml tia
	$(VENV)/bin/python -m misty_lens.extraction build/extracted/tia.spice $@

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
