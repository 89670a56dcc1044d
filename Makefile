SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/gotfir.toml
CELLS := ota int_cap strongarm tap_array comp_sum bias
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist taps clean
.DELETE_ON_ERROR:

all: netlist

# leaf schematics, typed out from their descriptions
xschem/%.sch: cells/%.tcl scripts/mksch.tcl
	tclsh scripts/mksch.tcl $< $@

xschem/tap_array.sch xschem/comp_sum.sch: cells/taps.tcl

# xschem needs its own folder under HOME, and undo in memory when several start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' \
	    --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $(CURDIR)/$< > $*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; exit 1; }

netlist: $(NETLISTS)

clean:
	rm -rf build
