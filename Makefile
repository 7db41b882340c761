SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build sim unit test clean

all: build

# REGISTER FOR D_COSIM
build/tavref_tar.vvp: rtl/tavref_tar.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

build: build/tavref_tar.vvp

# WHOLE MACRO AT TT
sim: build
	$(SIGNOFF) sim signoff/tavref.toml trim --corner tt --samples 0
	$(SIGNOFF) sim signoff/tavref.toml top --corner tt

# WHAT CI RUNS
unit:
	$(PYTHON) -m pytest -q tests

test: build unit
	@status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending: open items, each run and printed above"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
