# sabuf build, tests and sign-off

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include logic/Makefile

.PHONY: all venv stimulus test demo check signoff clean

all: venv logic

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

# Unit tests of the scripts and the controller
test: venv logic
	$(MAKE) logic-test
	$(PYTHON) -m pytest -q tests

# Whole channel at the typical corner
demo: venv logic
	signoff sim signoff/sabuf.toml channel --corner tt

# Tests, then every sign-off configuration
check: test signoff

signoff: venv logic
	@status=0; for config in $(CONFIGS); do \
	  echo "check: signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "check: open items in signoff/pending"; \
	grep -v '^[[:space:]]*#' signoff/pending | sed '/^[[:space:]]*$$/d'; \
	exit $$status

clean:
	rm -rf build
