SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/gotfir.toml
CELLS := ota int_cap strongarm tap_array comp_sum bias
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
VIN ?= 0.25
PD ?= 0

.PHONY: all netlist taps typ typ-arguments corners mc layout rules model datasheet check test signoff clean
.DELETE_ON_ERROR:
.PRECIOUS: xschem/%.sch

all: netlist

# tap weights and resistor lengths
taps cells/taps.tcl spice/taps.spice &: scripts/taps.py
	$(PYTHON) scripts/taps.py --tcl cells/taps.tcl --spice spice/taps.spice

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

# wake-up sequencer on the kit's cells
build/sequencer.v: rtl/sequencer.sv scripts/synth.tcl
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/synth.log -c scripts/synth.tcl

build/sequencer.spice: build/sequencer.v scripts/spice_netlist.tcl
	tclsh scripts/spice_netlist.tcl build/sequencer.v $@

netlist: $(NETLISTS) build/sequencer.spice

# tap array layout
# Magic exits 0 after an error in its script, so the GDS is removed first and must exist after.
build/layout/tap_array.gds: layout/tap_array.tcl cells/tap_array.tcl cells/taps.tcl scripts/extblock.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tap_array.tcl < /dev/null > build/layout/magic.log 2>&1
	@! grep -m1 -B2 '^Error' build/layout/magic.log
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/magic.log)"; exit 1; }
	@grep '^tap_array:' build/layout/magic.log
	$(KLAYOUT_PYTHON) scripts/extblock.py $@

rules: build/layout/tap_array.gds
	$(KLAYOUT_PYTHON) scripts/rules.py build/layout/tap_array.gds

layout: build/layout/tap_array.gds build/xschem/tap_array.spice rules
	signoff run signoff/tap_array.toml --only drc,lvs,pex

doc/tap_array_layout.png: build/layout/tap_array.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< $@

# designer runs
typ-arguments:
	@[[ "$(VIN)" =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$$ ]] || { echo "make typ: VIN=$(VIN) is not a number"; exit 2; }
	@awk 'BEGIN { exit !($(VIN) >= -1 && $(VIN) <= 1) }' || { echo "make typ: VIN=$(VIN) lies outside -1 to +1 of full scale"; exit 2; }
	@[[ "$(PD)" == 0 || "$(PD)" == 1 ]] || { echo "make typ: PD=$(PD) must be 0 or 1"; exit 2; }

typ: typ-arguments netlist
	@if [[ "$(PD)" == 1 ]]; then \
	    signoff sim $(CONFIG) powerdown --corner typical --at temp=27 | grep -E '^(powerdown|row|Not)'; \
	else \
	    signoff sim $(CONFIG) typical --corner typical --at vin_fs=$(VIN) | grep -E '^(typical|Not)' \
	        | sed -E 's/.*(density=[^,]*).*(supply_ua=[^,]*).*/VIN=$(VIN): \1, \2/'; \
	fi

corners: netlist
	signoff sim $(CONFIG) wakeup ota_loop cm_loop bias_start quantizer powerdown tap_weights

mc: netlist
	signoff sim $(CONFIG) psrr

model datasheet:
	@echo "make $@: not built yet; signoff/pending lists it"; exit 2

# the test command
test: build/sequencer.v
	$(PYTHON) -m pytest -q tests
	tclsh tests/sequencer/run.tcl

signoff: netlist build/layout/tap_array.gds
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; \
	done; echo "signoff/pending:"; cat signoff/pending; exit $$status

check: netlist test layout signoff

clean:
	rm -rf build
