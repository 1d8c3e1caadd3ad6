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
plots: netlist
	signoff sim $(CONFIG) glitch --corner tt
	python3 -m nonaramp.plots build/signoff/nonaramp.sim.glitch/spec/glitch/tt doc/turnaround_tt.png \
	  "Schematic, tt, 1.8 V, 27 C, trimmed code, signoff sim glitch"

# CROSSING RUNS
# Outside CI: each block's shortest bench at the crossings, written to doc/crossings.md.
crossings: netlist
	python3 -m nonaramp.crossings

# TESTS
test: netlist layout
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
