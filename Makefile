SIGNOFF ?= signoff
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NUM_CORES ?= $(shell nproc)

.PHONY: all build sim unit test crossings clean plots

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
	$(MAKE) plots OUT=build/signoff/tavref PLOTS=build/plots || status=1; \
	echo "== signoff/pending: open items, each run and printed above"; \
	cat signoff/pending; \
	exit $$status

# DATASHEET CURVES
# From a signoff output folder that holds trim, wake, brownout, psrr, buf_pm and noise at tt,
# ss_cold and ff_hot: make plots OUT=build/w3 redraws doc/*.png.
OUT ?= build/signoff/tavref
PLOTS ?= doc
plots:
	$(PYTHON) doc/plots.py $(OUT) $(PLOTS)

# CROSSINGS, ONCE OUTSIDE CI
# Each block's benches at the corners of crossings/corners.toml; doc/crossings.md is written
# from signoff's own tables of the run, failures too.
CROSSINGS := ss_cold_low_rc,ff_hot_low_vdd,sf_cold,fs_cold
crossings: build
	-$(SIGNOFF) sim crossings/tavref_core_crossings.toml core --corner $(CROSSINGS) \
	  --out build/crossings/core > build/crossings_core.log 2>&1
	-$(SIGNOFF) sim crossings/tavref_crossings.toml wake ramp brownout trim buf_pm tmux psrr supply top noise chop noise_chop \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings/macro > build/crossings_macro.log 2>&1
	$(PYTHON) crossings/record.py build/crossings/core build/crossings_core.log \
	  build/crossings/macro build/crossings_macro.log > build/crossings.md
	mv build/crossings.md doc/crossings.md

clean:
	rm -rf build

# LAYOUT
# Every drawn block, always redrawn: each script takes a second or two, and a planted fault must
# never meet a stale GDS.
LAYOUTS := $(wildcard layout/tavref_*.tcl)
.PHONY: layout
layout:
	@mkdir -p build/layout; for script in $(LAYOUTS); do \
	  cell=$$(basename $$script .tcl); \
	  rm -f build/layout/$$cell.gds; \
	  echo "magic $$script"; \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $$script > build/layout_$$cell.log 2>&1; \
	  test -s build/layout/$$cell.gds || { echo "$$script wrote no GDS (build/layout_$$cell.log)" >&2; exit 1; }; \
	done

# CORE LAYOUT PLOT
.PHONY: layout-plot
layout-plot: layout
	klayout -zz -r layout/blocks_png.py

# CHOPPED MODE READ LATE, ONCE OUTSIDE CI
# The chop bench's mismatch rows at ss_cold, the slowest corner of the ripple loop, with the window
# 50 us (as CI reads it) and 200 us after EN and after CHOP's start; doc/chop_long.md is written by
# benches/chop_long.py, readings below the late ones too.
CHOP_RATES := fchop=1e5,3e5,1e6
.PHONY: chop-long
chop-long: build
	mkdir -p build/chop_long
	-$(SIGNOFF) sim signoff/tavref.toml chop --corner ss_cold --at $(CHOP_RATES) --at settle=5e-5 \
	  -j $(NUM_CORES) --out build/chop_long/early > build/chop_long/early.log 2>&1
	-$(SIGNOFF) sim signoff/tavref.toml chop --corner ss_cold --at $(CHOP_RATES) --at settle=2e-4 \
	  -j $(NUM_CORES) --out build/chop_long/late > build/chop_long/late.log 2>&1
	$(PYTHON) benches/chop_long.py build/chop_long/early build/chop_long/late > build/chop_long.md
	mv build/chop_long.md doc/chop_long.md

# MODEL SWEEP, ONCE OUTSIDE CI
# Every code over -40..85 C and 1.7..1.9 V, and the wake against EN timing, through the model on
# the model bench's parameters at each corner; doc/sweep.md is written by model/sweep.py,
# failures too.
.PHONY: sweep
sweep: build
	-$(SIGNOFF) sim signoff/tavref.toml model --corner tt,ss_cold,ff_hot --out build/sweep -j 2 \
	  > build/sweep.log 2>&1
	$(PYTHON) model/sweep.py build/sweep > build/sweep.md; status=$$?; \
	test -s build/sweep.md && mv build/sweep.md doc/sweep.md; exit $$status

# REGISTER BENCH AND FLOW
# make flow rewrites flow/tavref_tar.spice from a fresh run; the flow bench fails while the
# committed netlist differs from the one the flow makes.
.PHONY: tar flow
tar:
	bash benches/tar.sh

flow:
	NUM_CORES=$(NUM_CORES) bash flow/run.sh --write
