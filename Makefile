# sabuf build, tests and sign-off

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include logic/Makefile

.PHONY: all venv stimulus layout plots datasheet flow test demo check signoff crossings slow-clock drift clean

all: venv logic layout

# Python tools for the measurement scripts and tests
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Bench stimulus files, committed with their generator
stimulus: venv
	$(PYTHON) scripts/stimulus.py benches/stimulus

# Drawn blocks, their GDS and extracted netlists under build/
# Each block's configuration in signoff/ extracts it; the follower's is signoff/core.toml.
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := follower dac trim_dac comparator bias level_shift_single level_shift line_switch share_switch
MERGED := follower trim_dac comparator bias line_switch
config_of = signoff/$(if $(filter follower,$(1)),core,$(1)).toml

layout: venv $(foreach block,$(DRAWN),build/layout/$(block).gds build/extracted/$(block).spice) \
  $(foreach block,$(MERGED),build/extracted/$(block)_merged.spice)

build/layout/%.gds: layout/%.tcl layout/devices.tcl $(VENV)/.done
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null

# The shifters and switches share the row helpers; each parent places its drawn child
SWITCHES := level_shift_single level_shift line_switch share_switch
$(foreach block,$(SWITCHES),build/layout/$(block).gds): layout/rows.tcl
build/layout/level_shift.gds: build/layout/level_shift_single.gds
build/layout/share_switch.gds: build/layout/level_shift.gds

build/extracted/%.spice: build/layout/%.gds circuits/%.spice
	signoff extract $(call config_of,$*) $*

# The channel benches simulate a drawn block of many fingers with its fingers merged, the same
# circuit with far fewer devices
build/extracted/%_merged.spice: build/extracted/%.spice scripts/merge_fingers.py $(VENV)/.done
	$(PYTHON) scripts/merge_fingers.py $< $@

# Layout plot and areas for doc/, committed with scripts/layout_plot.py
plots: venv layout
	$(PYTHON) scripts/layout_plot.py $(foreach block,$(DRAWN),build/layout/$(block).gds) --png doc/layout.png \
	  --title "sabuf drawn blocks (scripts/layout_plot.py from layout/*.tcl)"

# Datasheet plots from the last sign-off's run folders, committed with scripts/datasheet_plots.py
datasheet: venv
	$(PYTHON) scripts/datasheet_plots.py build/signoff/sabuf --out doc --label "$(RUN_LABEL)"

RUN_LABEL ?= sign-off in build/signoff/sabuf

# Controller through the stock OpenROAD flow, into build/flow
flow: venv
	flow/run.sh

# Unit tests of the scripts and the controller
test: venv logic
	$(MAKE) logic-test
	$(PYTHON) -m pytest -q tests

# Whole channel at the typical corner
demo: venv logic layout
	signoff sim signoff/sabuf.toml channel --corner tt

# Tests, then every sign-off configuration
check: test signoff

signoff: venv logic layout
	@status=0; for config in $(CONFIGS); do \
	  echo "check: signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "check: open items in signoff/pending"; \
	grep -v '^[[:space:]]*#' signoff/pending | sed '/^[[:space:]]*$$/d'; \
	exit $$status

# Each block's shortest bench and the channel, once at each crossing of the ranges (outside CI)
CROSSING_BENCHES := trim comparator startup powerup level_shift switch channel
CROSSING_CORNERS := ss_cold_typ ff_hot_low ss_hot_bcs ff_cold_wcs

crossings: venv logic
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  echo "crossings: $$bench at $$corner"; \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	    --out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.log 2>&1 || status=1; \
	  grep -E "^$$bench |^row " build/crossings/$$bench-$$corner.log; \
	done; done; exit $$status

# The channel once at tt with a 2 MHz conversion clock, the datasheet's slowest (outside CI)
slow-clock: venv logic layout
	$(PYTHON) scripts/stimulus.py benches/stimulus channel_2mhz
	@mkdir -p build/slow_clock
	@echo "slow-clock: channel_2mhz at tt"
	@status=0; signoff sim crossings/slow_clock.toml channel_2mhz --corner tt --samples 0 --out build/slow_clock/run \
	  > build/slow_clock/channel_2mhz-tt.log 2>&1 || status=1; \
	cat build/slow_clock/channel_2mhz-tt.log; exit $$status

# Calibration at one end of -20 to 85 C and conversion at the other, mismatch samples on transistors (outside CI)
# signoff runs one sample at a time (-j 1), and each sample runs its decks two at a time. DRIFT_SAMPLES=0
# runs the corner once without mismatch.
DRIFT_CORNERS := tt ss_cold
DRIFT_SAMPLES := 10
DRIFT_RECORDS := $(if $(filter 0,$(DRIFT_SAMPLES)),1,$(DRIFT_SAMPLES))

drift: venv logic layout
	@mkdir -p build/drift
	@status=0; for corner in $(DRIFT_CORNERS); do \
	  echo "drift: $$corner, --samples $(DRIFT_SAMPLES)"; \
	  signoff sim crossings/drift.toml drift --corner $$corner --samples $(DRIFT_SAMPLES) -j 1 \
	    --out build/drift/$$corner > build/drift/$$corner.log 2>&1 || status=1; \
	  grep -E "^row " build/drift/$$corner.log; \
	  $(PYTHON) scripts/drift.py summary build/drift/$$corner --samples $(DRIFT_RECORDS) \
	    > build/drift/$$corner-summary.log 2>&1 || status=1; \
	  cat build/drift/$$corner-summary.log; \
	done; exit $$status

clean:
	rm -rf build
