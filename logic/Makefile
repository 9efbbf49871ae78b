# Controller build and test

# Restore the default goal at the end, so that including this file leaves the caller's first target the default.
LOGIC_DEFAULT_GOAL := $(.DEFAULT_GOAL)

LOGIC_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
ROOT ?= $(abspath $(LOGIC_DIR)/..)
LOGIC_BUILD := $(ROOT)/build/logic
IVERILOG ?= iverilog
VVP ?= vvp

LOGIC_SOURCES := $(ROOT)/logic/sabuf_ctrl.sv

.PHONY: logic logic-test logic-clean logic-reset logic-bench

# Build the designs that ngspice loads through d_cosim: one channel, and two for the share bench
logic: $(LOGIC_BUILD)/sabuf_ctrl.vvp $(LOGIC_BUILD)/sabuf_ctrl_pair.vvp

$(LOGIC_BUILD)/sabuf_ctrl.vvp: $(ROOT)/logic/sabuf_ctrl_cosim.sv $(LOGIC_SOURCES)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s sabuf_ctrl_cosim -o $@ $^

$(LOGIC_BUILD)/sabuf_ctrl_pair.vvp: $(ROOT)/logic/sabuf_ctrl_pair_cosim.sv $(ROOT)/logic/sabuf_ctrl_cosim.sv $(LOGIC_SOURCES)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s sabuf_ctrl_pair_cosim -o $@ $^

$(LOGIC_BUILD)/sabuf_ctrl_tb.vvp: $(ROOT)/logic/sabuf_ctrl_tb.sv $(LOGIC_SOURCES)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s sabuf_ctrl_tb -o $@ $^

# Run the testbench and fail on any failed check
logic-test: $(LOGIC_BUILD)/sabuf_ctrl_tb.vvp
	$(VVP) -n $< | tee $(LOGIC_BUILD)/sabuf_ctrl_tb.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(LOGIC_BUILD)/sabuf_ctrl_tb.log

# Reset test: unknown output bits under reset with unknown inputs
# The figure is printed, not judged here; the run fails only if Icarus fails or the line is missing.
logic-reset:
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s sabuf_ctrl_reset_tb -o $(LOGIC_BUILD)/sabuf_ctrl_reset_tb.vvp \
	  $(ROOT)/logic/sabuf_ctrl_reset_tb.sv $(LOGIC_SOURCES)
	@$(VVP) -n $(LOGIC_BUILD)/sabuf_ctrl_reset_tb.vvp > $(LOGIC_BUILD)/sabuf_ctrl_reset_tb.log; \
	  status=$$?; cat $(LOGIC_BUILD)/sabuf_ctrl_reset_tb.log; exit $$status
	@grep -Eq '^unknown = [0-9]+$$' $(LOGIC_BUILD)/sabuf_ctrl_reset_tb.log

# cocotb calibration bench around the model, ending with 'failed = N'
LOGIC_PYTHON ?= $(ROOT)/build/venv/bin/python

logic-bench:
	$(LOGIC_PYTHON) $(ROOT)/logic/cocotb/run.py

logic-clean:
	rm -rf $(LOGIC_BUILD)

.DEFAULT_GOAL := $(LOGIC_DEFAULT_GOAL)
