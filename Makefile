SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
VENV := $(BUILD)/venv
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml,$(wildcard signoff/*.toml))

.PHONY: all seq flow layout quench test unit signoff venv clean oxide-lines crossings count-rate dead-time quench-slow datasheet
all: seq layout

# The drawn cells: one Magic script each in layout/, writing build/layout/CELL.gds.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/lamqr_*.tcl))
layout: $(LAYOUTS)
$(BUILD)/layout/%.gds: layout/%.tcl layout/primitives.tcl cells/%.sp
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && $(MAGIC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { cat $*.log; exit 1; }
	test -s $@

# The production-test sequencer, compiled for ngspice's d_cosim (Icarus, simulation="ivlng").
seq: $(BUILD)/seq.vvp
$(BUILD)/seq.vvp: rtl/lamqr_seq.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

# The sequencer through the stock OpenROAD flow and timed at its slow and fast corners, into
# build/seq_flow (the seq_flow bench runs the same script in its own folder).
flow:
	SIGNOFF_DIR= tclsh flow/seq_flow.tcl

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

# Poisson count-rate curves from the timed model, its times from the model bench at every corner;
# the curves are drawn at tt and at the corners of the longest and shortest cycle.
# signoff sim exits non-zero when a row misses (periodic_rate is a stretch row): the curves need
# only each corner's printed times, which count_rate.tcl checks.
RATE_CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold
count-rate: seq layout venv
	signoff sim signoff/lamqr.toml model --corner $(RATE_CORNERS) --samples 0 -j 5 --out $(BUILD)/count_rate || true
	tclsh tools/count_rate.tcl $(BUILD)/count_rate doc/count_rate.csv
	$(VENV)/bin/python tools/plot_count_rate.py doc/count_rate.csv doc/count_rate.png

# The pixel's dead time against IBDT from 1 to 10 uA (not CI), at tt and at the corners of the
# longest and shortest dead time, into doc/dead_time.csv and its plot.
DEAD_CORNERS := tt,ss_hot,ff_cold
DEAD_IBDT := 1u,2u,3u,5u,7u,10u
dead-time: layout venv
	signoff sim signoff/lamqr.toml dead_time --corner $(DEAD_CORNERS) --samples 0 --at ibdt=$(DEAD_IBDT) -j 2 --out $(BUILD)/dead_time
	tclsh tools/dead_time.tcl $(BUILD)/dead_time doc/dead_time.csv
	$(VENV)/bin/python tools/plot_dead_time.py doc/dead_time.csv doc/dead_time.png

# The datasheet's plots and results table (not CI): the layouts, the quench at tt and at the slowest
# corner, the count-rate curves and the dead time against IBDT (their own targets), and the table from
# the last `make signoff` in build/signoff; RUN names that run in the table.
RUN ?= make signoff
LAYOUT_PNGS := $(patsubst layout/%.tcl,doc/layout_%.png,$(wildcard layout/lamqr_*.tcl))
doc/layout_%.png: $(BUILD)/layout/%.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $@
quench-slow: seq layout venv
	signoff sim signoff/lamqr.toml quench --corner ss_hot --samples 0 --out $(BUILD)/quench_ss_hot || \
	  { test -s $(BUILD)/quench_ss_hot/spec/quench/ss_hot/quench.txt && echo "make quench-slow: a row above is missed; plotting the run"; }
	$(VENV)/bin/python tools/plot_quench.py $(BUILD)/quench_ss_hot/spec/quench/ss_hot/quench.txt doc/quench_ss_hot.png ss_hot
datasheet: $(LAYOUT_PNGS) quench quench-slow
	cp $(BUILD)/quench_tt.png doc/quench_tt.png
	for doc in doc/datasheet.md README.md; do \
	  tclsh tools/results_table.tcl $$doc $(foreach config,$(CONFIGS),$(BUILD)/signoff/$(basename $(notdir $(config))) "$(RUN)") || exit 1; \
	done

# The gate-oxide sections of the level-shifter benches, rewritten from the cells (after a cell changes).
oxide-lines:
	$(PYTHON) tools/oxide_lines.py benches/shift.sp benches/shift_ramp.sp

clean:
	rm -rf $(BUILD)
