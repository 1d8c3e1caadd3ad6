PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/sch/%.spice)
CONFIG := signoff/nonaramp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlist layout layout_png osc plots wake_plot crossings jitter_check datasheet_config sweep_plots \
  spectrum_plot test clean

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
# The models configuration simulates the extracted core, so the macro needs its layout.
osc: netlist layout
	signoff sim $(CONFIG) osc --corner tt --samples 0

# DATASHEET PLOTS
# doc/turnaround_tt.png is written here from a glitch run at typical.
plots: netlist layout
	signoff sim $(CONFIG) glitch --corner tt
	python3 -m nonaramp.plots turnaround build/signoff/nonaramp.sim.glitch/spec/glitch/tt doc/turnaround_tt.png \
	  "Extracted core, other blocks schematic, tt, 1.8 V, 27 C, trimmed code, make plots"

# doc/wake_ready.png is written here from a wake run at typical, READY through d_cosim.
wake_plot: netlist layout
	signoff sim $(CONFIG) wake --corner tt --samples 0
	python3 -m nonaramp.plots wake build/signoff/nonaramp.sim.wake/spec/wake/tt doc/wake_ready.png \
	  "Extracted core, other blocks schematic, nr_ctrl RTL through d_cosim, tt, 1.8 V, 27 C, trimmed code, make wake_plot"

# CROSSING RUNS
# Outside CI: each block's shortest bench at the crossings, written to doc/crossings.md.
crossings: netlist layout
	python3 -m nonaramp.crossings

# CELLS OF THE WHOLE-MACRO COMMAND BENCHES
MACRO_CELLS := "nr_ladder", "nr_r5", "nr_ota", "nr_bias", "nr_fol_n", "nr_fol_p", "nr_fol_mid", \
  "nr_core", "nr_cmp_n", "nr_cmp_p", "nr_latch", "nr_por", "nr_valid"
# JITTER CHECK
# Outside CI: a whole-macro transient at typical with the ramp current noise of .noise injected
# on TRI, against the model's figure for the same noise. Its configuration adds the bench to
# the project's and is written here.
jitter_check: netlist layout
	@mkdir -p build/jitter_check
	printf 'include = "signoff/nonaramp.toml"\n\n[[bench]]\nname = "jitter_check"\ncommand = "python3 -m nonaramp.jitter_check"\ncell = [%s]\nminutes = 120\n' \
	  '$(MACRO_CELLS)' > build/jitter_check/jitter_check.toml
	signoff sim build/jitter_check/jitter_check.toml jitter_check --corner tt --samples 0 --out build/jitter_check/run

# DATASHEET SWEEPS
# Outside CI: trimmed frequency over temperature and supply at each process in both carrier
# modes, frequency against code at typical, and the model's carrier spectra at typical in both
# modes. Their configuration adds the sweep benches to the project's and is written here. The
# spectra come from a copy of the model bench under its own name, which no row judges, so that
# signoff sim fails on a failed run and not on a model row.
DATASHEET := build/datasheet
TEMPERATURE_RUNS := $(foreach corner,tt ss_cold ff_hot,$(DATASHEET)/temperature/spec/sweep_temperature/$(corner)/temperature.csv)
CODE_RUN := $(DATASHEET)/codes/spec/sweep_codes/tt

datasheet_config: netlist layout
	@mkdir -p $(DATASHEET)
	printf 'include = "signoff/nonaramp.toml"\n' > $(DATASHEET)/datasheet.toml
	for sweep in temperature codes; do \
	  printf '\n[[bench]]\nname = "sweep_%s"\ncommand = "python3 -m nonaramp.sweeps %s"\ncell = [%s]\nminutes = 60\n' \
	    $$sweep $$sweep '$(MACRO_CELLS)' >> $(DATASHEET)/datasheet.toml; \
	done
	printf '\n[[bench]]\nname = "spectrum"\ncommand = "python3 -m nonaramp.model_bench"\ncell = [%s]\nminutes = 15\n' \
	  '$(MACRO_CELLS)' >> $(DATASHEET)/datasheet.toml

sweep_plots: datasheet_config
	signoff sim $(DATASHEET)/datasheet.toml sweep_temperature --corner tt,ss_cold,ff_hot --samples 0 -j 2 \
	  --out $(DATASHEET)/temperature
	signoff sim $(DATASHEET)/datasheet.toml sweep_codes --corner tt --samples 0 -j 2 --out $(DATASHEET)/codes
	python3 -m nonaramp.datasheet_plots temperature doc/freq_temp.png \
	  "Extracted core, other blocks schematic, tt, ss_cold and ff_hot processes and passives, FSEL low and high at the code found with FSEL low at 27 C and 1.8 V, make sweep_plots" \
	  $(TEMPERATURE_RUNS)
	python3 -m nonaramp.datasheet_plots codes doc/freq_code.png \
	  "Extracted core, other blocks schematic (trimstep curve schematic), tt, 1.8 V, 27 C, make sweep_plots" \
	  $(CODE_RUN)/codes.csv $(CODE_RUN)/trimstep.csv

spectrum_plot: datasheet_config
	signoff sim $(DATASHEET)/datasheet.toml spectrum --corner tt --samples 0 -j 2 --out $(DATASHEET)/spectrum
	python3 -m nonaramp.datasheet_plots spectrum doc/spectrum_tt.png \
	  "Model from block runs with the extracted core, other blocks schematic, tt, 1.8 V, 27 C, FSEL low and high at the code found with FSEL low, make spectrum_plot" \
	  $(DATASHEET)/spectrum/spec/spectrum/tt/spectrum.csv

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
