PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/sch/%.spice)
CONFIG := signoff/nonaramp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlist layout layout_png osc plots crossings test clean

all: netlist

# SCHEMATICS
netlist: $(NETLISTS)

build/sch/%.spice: xschem/%.sch
	@mkdir -p build/sch "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/sch -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# LAYOUT
layout: build/layout/nr_core.gds

# Magic exits 0 after a script error, so the GDS is removed first and checked after.
build/layout/nr_core.gds: layout/nr_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nr_core.tcl </dev/null
	@test -s $@ || { echo "no layout in $@"; exit 1; }

layout_png: build/layout/nr_core.gds
	$(PYTHON_EXE) layout/nr_core_png.py $< doc/nr_core_layout.png \
	  "Drawn layout of nr_core, sky130A, written by make layout_png"

# MAIN JOB
osc: netlist
	signoff sim $(CONFIG) osc --corner tt

# DATASHEET PLOTS
# doc/turnaround_tt.png is written here from a glitch run at typical.
plots: netlist layout
	signoff sim $(CONFIG) glitch --corner tt
	python3 -m nonaramp.plots build/signoff/nonaramp.sim.glitch/spec/glitch/tt doc/turnaround_tt.png \
	  "Extracted core, other blocks schematic, tt, 1.8 V, 27 C, trimmed code, make plots"

# CROSSING RUNS
# Outside CI: each block's shortest bench at the crossings, written to doc/crossings.md.
crossings: netlist layout
	python3 -m nonaramp.crossings

# TESTS
# The configurations run side by side so that one's long trim searches fill the cores
# that the other leaves idle. Each log is printed whole once both have ended.
test: netlist layout
	python3 -m pytest -q tests
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

clean:
	rm -rf build
