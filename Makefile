# LAMQR: build, the main job and the tests.
#   make quench   the main job: the quench bench at typical, and its plot (build/quench_tt.png)
#   make crossings  the blocks' benches at the crossings beyond the locked corners (not CI)
#   make test     everything CI runs: the project's own tests, then `signoff run` on each
#                 configuration in signoff/, the open items (signoff/pending) and each bench's time
SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
VENV := $(BUILD)/venv
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml,$(wildcard signoff/*.toml))

.PHONY: all seq layout quench test unit signoff venv clean oxide-lines crossings
all: seq layout

# The drawn cells: one Magic script each in layout/, writing build/layout/CELL.gds.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/lamqr_*.tcl))
layout: $(LAYOUTS)
$(BUILD)/layout/%.gds: layout/%.tcl layout/primitives.tcl
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && $(MAGIC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { cat $*.log; exit 1; }
	test -s $@

# The production-test sequencer, compiled for ngspice's d_cosim (Icarus, simulation="ivlng").
seq: $(BUILD)/seq.vvp
$(BUILD)/seq.vvp: rtl/lamqr_seq.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

# Python with matplotlib, for the plots only (the measurements need the standard library alone).
venv: $(VENV)/.done
$(VENV)/.done:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet 'matplotlib==3.10.*' 'numpy<3'
	touch $@

# The main job: a quench at typical, with a plot of CAT, QG and PULSE.
# signoff sim exits non-zero when a row misses; the plot still needs the run's waveform, and a
# run that failed leaves none (signoff empties the folder first).
QUENCH_TXT := $(BUILD)/signoff/lamqr.sim.quench/spec/quench/tt/quench.txt
quench: seq layout venv
	signoff sim signoff/lamqr.toml quench --corner tt --samples 0 || \
	  { test -s $(QUENCH_TXT) && echo "make quench: a row above is missed (signoff/pending lists it); plotting the run"; }
	$(VENV)/bin/python tools/plot_quench.py $(QUENCH_TXT) $(BUILD)/quench_tt.png

# The project's own short tests (the measurements, the stress search).
unit:
	$(PYTHON) -m unittest discover -s tests -v

# signoff run on each configuration, side by side; then the open items and the bench times.
signoff: seq layout
	@status=0; pids=(); \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > $(BUILD)/signoff-$$name.log 2>&1 ) & pids+=($$!); \
	done; \
	for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "==== signoff run $$config"; cat $(BUILD)/signoff-$$name.log; \
	done; \
	echo "==== open items: signoff/pending"; cat signoff/pending; \
	echo "==== bench times"; $(PYTHON) tools/bench_times.py $(BUILD)/signoff || status=1; \
	exit $$status

test: unit signoff

# Each block's shortest bench and the pixel's quench and idle at the crossings beyond the locked
# corners (signoff/crossings.toml), once, outside CI; the table lands in build/crossings/spec.
CROSSINGS := ss_cold_rclow,ff_hot_low,rails_apart,sf,fs
CROSSING_BENCHES := cmp stability shift dt ctl div_restore kick_edge sw_paths quench idle
crossings: seq layout
	signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out $(BUILD)/crossings

# The gate-oxide sections of the level-shifter benches, rewritten from the cells (after a cell changes).
oxide-lines:
	$(PYTHON) tools/oxide_lines.py benches/shift.sp benches/shift_ramp.sp

clean:
	rm -rf $(BUILD)
