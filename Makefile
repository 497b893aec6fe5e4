VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEM_RC := $(CURDIR)/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists rtl python sim crossings check test signoff pending clean
.DELETE_ON_ERROR:

all: netlists rtl python layout

python: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy scipy pytest matplotlib
	touch $@

netlists: $(NETLISTS)

rtl: build/sequencer.vvp

# xschem writes nothing when its home folder is missing, and CI runs with an empty HOME
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEM_RC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "netlist of $* lacks a symbol"; rm -f $@; exit 1; }

# The core's netlist carries its children's subcircuits.
build/netlist/cds_core.spice: $(wildcard xschem/*.sch)

# The readout's netlist is generated and committed; this rewrites it after a change to its generator.
spice/carmine_readout.spice: carmine/readout_netlist.py
	python3 -m carmine.readout_netlist

build/sequencer.vvp: rtl/carmine_sequencer.sv benches/sequencer_cosim.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

# SIMULATION
# The frames bench at typical: whole channel from the sequencer.
sim: all
	signoff sim signoff/carmine.toml frames --corner tt
	$(PYTHON) -m carmine.plot_frames build/signoff/carmine.sim.frames/spec/frames/tt/run.log doc/frames_tt.png

# The shortest bench of every block at the corners and at the crossings of the
# specification's ranges, outside CI; writes doc/crossings.md, failures too.
crossings: all
	$(PYTHON) -m carmine.crossings

# DATASHEET
# The table of rows, the printed figures and the curves in doc/ from the last whole signoff run of the channel
# (SPEC) and of the core. RUN names that run in the datasheet.
SPEC := build/signoff/carmine/spec
CORE_SPEC := build/signoff/cds_core/spec

.PHONY: datasheet figures

datasheet: figures
	@test -n "$(RUN)" || { echo 'name the run that made the values: make datasheet RUN="..."'; exit 1; }
	$(PYTHON) -m carmine.datasheet --values $(SPEC)/values.csv --values $(CORE_SPEC)/values.csv --run "$(RUN)" \
	  --out doc/datasheet.md
	$(PYTHON) -m carmine.datasheet_runs --spec $(SPEC) --run "$(RUN)" --out doc/datasheet.md

figures:
	$(PYTHON) -m carmine.plot_datasheet gain_steps $(SPEC)/gain_chain/tt/run.log doc/gain_steps_tt.png
	$(PYTHON) -m carmine.plot_datasheet settling $(SPEC)/settling/tt/settling.txt doc/settling_g8.png
	$(PYTHON) -m carmine.plot_datasheet noise doc/noise_events.png tt=$(SPEC)/noise/tt/command.log \
	  fast=$(SPEC)/noise/fast/command.log

# CHECK
test: all
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is printed once all have ended.
signoff: all
	@mkdir -p build/signoff
	@for config in $(CONFIGS); do \
	  ( signoff run $$config > build/signoff/$$(basename $$config .toml).log 2>&1; \
	    echo $$? > build/signoff/$$(basename $$config .toml).status ) & \
	done; wait; \
	failed=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/signoff/$$name.log; \
	  [ "$$(cat build/signoff/$$name.status)" = 0 ] || failed=1; \
	done; exit $$failed

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: test signoff pending

clean:
	rm -rf build

# LAYOUT
# The drawn CDS-gain core from its Magic script, and the picture of it in doc/.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout_png

# Magic exits 0 after a script error, so the GDS is removed first and checked after.
layout:
	@mkdir -p build/layout
	rm -f build/layout/cds_core.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/cds_core.tcl < /dev/null
	@test -s build/layout/cds_core.gds || { echo "magic wrote no build/layout/cds_core.gds"; exit 1; }

layout_png: layout
	$(PYTHON_EXE) layout/render.py build/layout/cds_core.gds doc/cds_core_layout.png

# RECORDS
# Model records too long for CI, each simulated under build/records with its table and figure in doc/.
# ptc takes the gain and offset spreads from the fpn record's runs when they are there.
.PHONY: fpn linearity ptc

fpn: all
	$(PYTHON) -m carmine.records fpn

linearity: all
	$(PYTHON) -m carmine.records linearity

ptc: all
	$(PYTHON) -m carmine.records ptc
