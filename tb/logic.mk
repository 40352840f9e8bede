# Logic bench and reset test around the real-number models, and their parameter file.

LOGIC_ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LOGIC_BUILD   := $(LOGIC_ROOT)/build/logic-bench
MODEL_SOURCES := $(LOGIC_ROOT)/model/dco_rnm.sv $(LOGIC_ROOT)/model/divider_rnm.sv \
                 $(LOGIC_ROOT)/model/tdc_rnm.sv
MODEL_PARAMS  := $(LOGIC_ROOT)/model/rnm_params.svh
LOGIC_RTL     := $(sort $(wildcard $(LOGIC_ROOT)/rtl/*.sv))
PYTHON        ?= python3
IVERILOG      ?= iverilog
VVP           ?= vvp

.PHONY: logic-bench logic-tb reset-tb rnm-params

# BENCHES
# The same script serves the signoff bench, so the make target and CI judge
# the logs the same way.
logic-bench:
	SIGNOFF_DIR=$(LOGIC_BUILD) $(PYTHON) $(LOGIC_ROOT)/benches/logic.py

logic-tb: $(LOGIC_BUILD)/logic_tb.vvp
	$(VVP) -n $< | tee $(LOGIC_BUILD)/logic_tb.log

reset-tb: $(LOGIC_BUILD)/reset_tb.vvp
	$(VVP) -n $< | tee $(LOGIC_BUILD)/reset_tb.log

$(LOGIC_BUILD)/%_tb.vvp: $(LOGIC_ROOT)/tb/%_tb.sv $(MODEL_SOURCES) $(MODEL_PARAMS) $(LOGIC_RTL) | $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -I $(LOGIC_ROOT)/model -s $*_tb -o $@ $< $(MODEL_SOURCES) $(LOGIC_RTL)

# MODEL PARAMETERS
# Copies the tuning, tdc, divider and restart runs from the signoff folders
# into build/rnm-runs and rewrites model/rnm_params.svh from them.
rnm-params:
	$(PYTHON) $(LOGIC_ROOT)/model/rnm_params.py

$(LOGIC_BUILD):
	mkdir -p $@
