PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all deps loop test unit rtl-test cosim layout layout-png signoff plots datasheet crossings spur-alternate flow clean

all: loop

deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

include rtl/rtl.mk
include tb/logic.mk

# MAIN JOB
# The closed loop at one corner, standalone, in build/bench/$(CORNER). Each
# simulation's start and end is printed with its time, and the lock transient
# is plotted to build/.
loop: deps cosim
	BOMRELL_CORNER=$(CORNER) $(PYTHON) benches/loop.py --bench loop --plot build/lock_transient_$(CORNER).png

# TESTS
unit: deps
	$(PYTHON) -m pytest -q tests

test: unit rtl-test cosim layout signoff

# Every configuration runs at once, so that the drawn core's short run fits
# beside the long loop benches. Each run's output goes to
# build/signoff-NAME.log and is printed when all have ended.
signoff: deps cosim layout
	@mkdir -p build; pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff-$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; status=0; for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; \
	done; for entry in $$pids; do \
	  echo "signoff run signoff/$${entry#*:}.toml"; cat build/signoff-$${entry#*:}.log; \
	done; exit $$status

# LAYOUT
# The drawn dco_core, from the kit's PCells in KLayout's Python. It takes a few
# seconds, so it always runs.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

layout:
	$(KLAYOUT_PYTHON) layout/dco_core.py build/gds/dco_core.gds

layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot_dco_core.py build/gds/dco_core.gds doc/dco_core_layout.png

# The tuning curves, lock transient and phase noise by source at tt from the
# runs of one signoff run of signoff/bomrell.toml in SIGNOFF (default
# build/signoff); RUN names that run on each plot.
SIGNOFF ?= build/signoff
BOMRELL_RUNS = $(SIGNOFF)/bomrell/spec

plots: deps
	$(PYTHON) benches/plot_tuning.py --run "$(RUN)" $(BOMRELL_RUNS)/tuning/tt $(BOMRELL_RUNS)/tuning/ss $(BOMRELL_RUNS)/tuning/ff
	$(PYTHON) benches/plot_loop.py --corner tt --run "$(RUN)" --data $(BOMRELL_RUNS)/loop/tt/settle/settle.dat --out doc/lock_transient.png
	$(PYTHON) benches/phase_noise.py --run "$(RUN)" --data $(BOMRELL_RUNS)/model/tt/phase_noise.json --plot doc/phase_noise.png

# DATASHEET
# doc/datasheet.md and README's results table from the reports of the last
# signoff run in build/signoff; RUN names that run in the text.
datasheet: deps
	$(PYTHON) benches/datasheet.py --run "$(RUN)"

# CROSSINGS
# Outside CI: each block's shortest bench at four crossings of the corners,
# written to doc/crossings.md. A run with a log in build/crossings is not
# repeated.
crossings: deps
	$(PYTHON) benches/crossings.py --run

# SPUR, ALTERNATE PATTERN
# Outside CI: the spur bench at tt with the toggling unit on N and N + 1 units on
# alternate reference cycles, the modulator's worst real pattern, on the header
# and cells of a signoff run's spur bench at tt (SPUR_RUN).
SPUR_RUN ?= build/signoff/bomrell/spec/spur/tt
spur-alternate: deps
	mkdir -p build/spur_alternate
	BOMRELL_CORNER=tt SIGNOFF_HEADER=$(abspath $(SPUR_RUN))/header.spice \
	SIGNOFF_NETLIST=$(abspath $(SPUR_RUN))/cells.spice SIGNOFF_DIR=$(abspath build/spur_alternate) \
	$(PYTHON) benches/spur.py --alternate --periods 14 > build/spur_alternate/spur.log 2>&1; \
	status=$$?; cat build/spur_alternate/spur.log; exit $$status

# LOGIC FLOW
# bomrell_ctrl through the stock OpenROAD flow, standalone in build/flow.
flow:
	$(PYTHON) flow/flow.py

clean:
	rm -rf build
