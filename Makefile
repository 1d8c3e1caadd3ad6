PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/sch/%.spice)
CONFIG := signoff/nonaramp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist osc plots crossings test clean

all: netlist

# SCHEMATICS
netlist: $(NETLISTS)

build/sch/%.spice: xschem/%.sch
	@mkdir -p build/sch "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/sch -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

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
test: netlist
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
