# Loop logic: unit testbenches in Icarus and the d_cosim build for ngspice.

RTL_ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
RTL_SOURCES := $(sort $(wildcard $(RTL_ROOT)/rtl/*.sv))
RTL_BENCHES := tdc_decode thermometer loop_filter sigma_delta div_counter band_search lock_detect \
               coarse_handover dcc_trim regs sequencer bomrell_ctrl bomrell_cosim
RTL_BUILD   := $(RTL_ROOT)/build/rtl
COSIM_BUILD := $(RTL_ROOT)/build/cosim

IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
NGSPICE  ?= ngspice

.PHONY: rtl-test rtl-synth cosim cosim-smoke

# UNIT TESTBENCHES
# Every bench runs even after a failure. An assertion message (ERROR) fails
# the target as well as a FAIL line or a non-zero exit.
rtl-test: $(RTL_BENCHES:%=$(RTL_BUILD)/%_tb.vvp)
	@status=0; \
	for bench in $(RTL_BENCHES); do \
	  $(VVP) -n $(RTL_BUILD)/$${bench}_tb.vvp > $(RTL_BUILD)/$${bench}_tb.log 2>&1; \
	  rc=$$?; cat $(RTL_BUILD)/$${bench}_tb.log; \
	  if [ $$rc -ne 0 ] || grep -q -E '^(ERROR|FAIL)' $(RTL_BUILD)/$${bench}_tb.log; then \
	    echo "FAIL $${bench}_tb"; status=1; \
	  fi; \
	done; \
	exit $$status

$(RTL_BUILD)/%_tb.vvp: $(RTL_ROOT)/tb/%_tb.sv $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -s $*_tb -o $@ $< $(RTL_SOURCES)

$(RTL_BUILD)/bomrell_cosim_tb.vvp: $(RTL_ROOT)/tb/bomrell_cosim_tb.sv $(RTL_ROOT)/tb/cosim/bomrell_cosim.sv $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -s bomrell_cosim_tb -o $@ $< $(RTL_ROOT)/tb/cosim/bomrell_cosim.sv $(RTL_SOURCES)

# SYNTHESIS CHECK
rtl-synth: | $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log \
	  -p "read_slang $(RTL_SOURCES) --top bomrell_ctrl; synth -top bomrell_ctrl; stat"

# COSIMULATION
# The .model line carries the absolute path of the .vvp file, so a deck in
# any folder only needs to include the .mod file.
cosim: $(COSIM_BUILD)/bomrell_cosim.vvp $(COSIM_BUILD)/bomrell_cosim.mod

$(COSIM_BUILD)/bomrell_cosim.vvp: $(RTL_ROOT)/tb/cosim/bomrell_cosim.sv $(RTL_SOURCES) | $(COSIM_BUILD)
	$(IVERILOG) -g2012 -s bomrell_cosim -o $@ $< $(RTL_SOURCES)

$(COSIM_BUILD)/bomrell_cosim.mod: $(RTL_ROOT)/tb/cosim/bomrell_cosim.mod.in $(COSIM_BUILD)/bomrell_cosim.vvp
	sed 's|@VVP@|$(COSIM_BUILD)/bomrell_cosim.vvp|' $< > $@

cosim-smoke: cosim
	cd $(RTL_ROOT)/benches && $(NGSPICE) -b cosim_smoke.sp > $(COSIM_BUILD)/cosim_smoke.log 2>&1
	@grep '^cosim_smoke' $(COSIM_BUILD)/cosim_smoke.log
	@grep -q '^cosim_smoke failures=0$$' $(COSIM_BUILD)/cosim_smoke.log

$(RTL_BUILD) $(COSIM_BUILD):
	mkdir -p $@
