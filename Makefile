PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all deps loop test unit rtl-test cosim signoff plots clean

all: loop

deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

include rtl/rtl.mk

# MAIN JOB
# closed loop at one corner, standalone, with its lock-transient plot
loop: deps cosim
	BOMRELL_CORNER=$(CORNER) $(PYTHON) benches/loop.py --plot doc/lock_transient.png

# TESTS
unit: deps
	$(PYTHON) -m pytest -q tests

test: unit rtl-test cosim signoff

signoff: deps cosim
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# plots from the runs that signoff sim left in build/signoff
plots: deps
	$(PYTHON) benches/plot_tuning.py
	$(PYTHON) benches/plot_loop.py --corner tt

clean:
	rm -rf build
