PYTHON ?= python3
XSCHEM_RC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: netlists sim check clean

netlists: $(NETLISTS)

# xschem writes nothing when its home folder is missing, and CI runs with an empty HOME
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEM_RC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

clean:
	rm -rf build
