# Controller build and test

# Restore the default goal at the end, so that including this file leaves the caller's first target the default.
LOGIC_DEFAULT_GOAL := $(.DEFAULT_GOAL)

LOGIC_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
ROOT ?= $(abspath $(LOGIC_DIR)/..)
LOGIC_BUILD := $(ROOT)/build/logic
IVERILOG ?= iverilog
VVP ?= vvp

LOGIC_SOURCES := $(ROOT)/logic/sabuf_ctrl.sv

.PHONY: logic logic-test logic-clean

# Build the design that ngspice loads through d_cosim
logic: $(LOGIC_BUILD)/sabuf_ctrl.vvp

$(LOGIC_BUILD)/sabuf_ctrl.vvp: $(ROOT)/logic/sabuf_ctrl_cosim.sv $(LOGIC_SOURCES)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s sabuf_ctrl_cosim -o $@ $^

$(LOGIC_BUILD)/sabuf_ctrl_tb.vvp: $(ROOT)/logic/sabuf_ctrl_tb.sv $(LOGIC_SOURCES)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s sabuf_ctrl_tb -o $@ $^

# Run the testbench and fail on any failed check
logic-test: $(LOGIC_BUILD)/sabuf_ctrl_tb.vvp
	$(VVP) -n $< | tee $(LOGIC_BUILD)/sabuf_ctrl_tb.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(LOGIC_BUILD)/sabuf_ctrl_tb.log

logic-clean:
	rm -rf $(LOGIC_BUILD)

.DEFAULT_GOAL := $(LOGIC_DEFAULT_GOAL)
