SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/gotfir.toml
CROSSINGS := signoff/crossings/crossings.toml
CELLS := ota int_cap strongarm tap_array comp_sum bias
GENERATED := int_cap tap_array comp_sum
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
VIN ?= 0.25
PD ?= 0
JOBS ?=
SIM = signoff sim $(if $(JOBS),-j $(JOBS))

.PHONY: all netlist taps typ typ-arguments corners mc psrr-zeros crossings levels swing swing-slow_cold swing-fast_hot layout rules model datasheet figures check test signoff clean
.DELETE_ON_ERROR:
.PRECIOUS: xschem/%.sch

all: netlist

# tap weights and resistor lengths
taps: cells/taps.tcl spice/taps.spice

cells/taps.tcl spice/taps.spice &: scripts/taps.py
	$(PYTHON) scripts/taps.py --tcl cells/taps.tcl --spice spice/taps.spice

# bench clock, every corner listed
benches/clock.sp: scripts/clock.py
	$(PYTHON) scripts/clock.py --cycles 313 --output $@

# regular leaf schematics, typed out from their descriptions (ota, strongarm and bias are drawn)
$(GENERATED:%=xschem/%.sch): xschem/%.sch: cells/%.tcl scripts/mksch.tcl
	tclsh scripts/mksch.tcl $< $@

xschem/tap_array.sch xschem/comp_sum.sch: cells/taps.tcl

# xschem needs its own folder under HOME, and undo in memory when several start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' \
	    --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $(CURDIR)/$< > $*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; exit 1; }

# schematic figure for the documents
# xschem's --svg --plotfile page is fixed at 1000 x 700, which shrinks a wide schematic into a
# strip, so the svg is printed at the drawing's own aspect. pngquant keeps the png small.
doc/ota_schematic.png: xschem/ota.sch
	@mkdir -p $(HOME)/.xschem build/figures
	xschem -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' \
	    --command 'xschem zoom_full; xschem print svg $(CURDIR)/build/figures/ota.svg 4600 1100; exit' \
	    $(CURDIR)/$< > build/figures/ota.log 2>&1
	rsvg-convert build/figures/ota.svg -o build/figures/ota.png
	pngquant --force --speed 1 16 --output $@ build/figures/ota.png

figures: doc/ota_schematic.png

# wake-up sequencer on the kit's cells
build/sequencer.v: rtl/sequencer.sv scripts/synth.tcl
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/synth.log -c scripts/synth.tcl

# routed sequencer: the core on transistors and, for d_cosim, in Icarus behind the output buffers
ROUTED := build/sequencer_flow/orfs/results/ihp-sg13g2/sequencer/base/6_final.v
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

$(ROUTED): rtl/sequencer.sv flow/config.mk flow/sequencer.sdc scripts/sequencer_flow.tcl
	tclsh scripts/sequencer_flow.tcl build/sequencer_flow

build/sequencer_core.v build/sequencer_cosim.v &: $(ROUTED) scripts/sequencer_core.py
	$(PYTHON) scripts/sequencer_core.py $< build/sequencer_core.v build/sequencer_cosim.v

build/sequencer_core.spice: build/sequencer_core.v scripts/spice_netlist.tcl
	tclsh scripts/spice_netlist.tcl $< $@

# the kit's models draw a harmless 'sorry' for every ifnone path
build/sequencer_cosim.vvp: build/sequencer_cosim.v build/sequencer_core.v
	iverilog -g2012 -s sequencer_cosim -o $@ $^ $(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v \
	    > build/sequencer_cosim.log 2>&1

netlist: $(NETLISTS) build/sequencer_core.spice build/sequencer_cosim.vvp benches/clock.sp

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
	    $(SIM) $(CONFIG) powerdown --corner typical --at temp=27 | grep -E '^(powerdown|row|Not)'; \
	else \
	    $(SIM) $(CONFIG) typical --corner typical --at vin_fs=$(VIN) | grep -E '^(typical|Not)' \
	        | sed -E 's/.*(density=[^,]*).*(supply_ua=[^,]*).*/VIN=$(VIN): \1, \2/'; \
	fi

corners: netlist
	$(SIM) $(CONFIG) wakeup model ota_loop cm_loop bias_start quantizer powerdown tap_weights

mc: netlist
	$(SIM) $(CONFIG) psrr tap_weights ota_loop

# outside CI
psrr-zeros: netlist
	$(SIM) --out build/signoff/psrr_zeros $(CONFIG) psrr --corner slow_cold --at dac=0

crossings: netlist build/layout/tap_array.gds
	signoff run $(if $(JOBS),-j $(JOBS)) $(CROSSINGS)

# conversion at four levels and signs at typical, each in a folder of its own (make -j4 levels)
LEVELS := -0.75 -0.25 0.25 0.75
levels: $(LEVELS:%=level%)

level%: netlist
	$(SIM) --out build/signoff/level$* $(CONFIG) typical --corner typical --at vin_fs=$* \
	    | grep -E '^(typical|row|Not)'

# integrator swing at the ends of the input range, on the whole modulator (make -j2 swing)
swing: swing-slow_cold swing-fast_hot

swing-slow_cold: netlist
	$(SIM) --out build/signoff/$@ $(CONFIG) wakeup --corner slow_cold --at vin_fs=0.8 \
	    | grep -E '^(wakeup|row|Not)'

swing-fast_hot: netlist
	$(SIM) --out build/signoff/$@ $(CONFIG) wakeup --corner fast_hot --at vin_fs=-0.8 \
	    | grep -E '^(wakeup|row|Not)'

# real-number model at every corner, fed by block runs there
model: netlist build/layout/tap_array.gds
	$(SIM) $(CONFIG) model | grep -E '^(model|row|Not)'

# datasheet and its plots from the last signoff run of signoff/gotfir.toml
DATASHEET_RUN ?= build/signoff/gotfir
datasheet:
	$(PYTHON) scripts/datasheet.py --run $(DATASHEET_RUN) --output doc --jobs $(or $(JOBS),4)

# the test command
test: build/sequencer.v
	$(PYTHON) -m pytest -q tests
	tclsh benches/sequencer.tcl | tee build/sequencer_tb.log
	grep -qx 'failures = 0' build/sequencer_tb.log && grep -qx 'unknown_outputs = 0' build/sequencer_tb.log

signoff: netlist build/layout/tap_array.gds
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; \
	done; echo "signoff/pending:"; cat signoff/pending; exit $$status

check: netlist test layout signoff

clean:
	rm -rf build
