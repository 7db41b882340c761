SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build sim unit test clean

all: build

# REGISTER FOR D_COSIM
build/tavref_tar.vvp: rtl/tavref_tar.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

build: build/tavref_tar.vvp layout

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

# CORE LAYOUT
# Always redrawn: it takes about a second, and a planted fault must never meet a stale GDS.
.PHONY: layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/tavref_core.tcl > /dev/null
	test -s build/layout/tavref_core.gds

# CORE LAYOUT PLOT
.PHONY: layout-plot
layout-plot: layout
	klayout -zz -r layout/tavref_core_png.py
