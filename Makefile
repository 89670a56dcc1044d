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
CORES = $(if $(JOBS),-j $(JOBS))
SIM = signoff sim $(CORES)
NEED = scripts/need.sh
GENERATED_DIR := build/generated
LAYOUTS := build/layout/tap_array.gds build/layout/int_cap.gds build/layout/ota.gds

.PHONY: all help need-build need-sim need-layout netlist taps typ typ-arguments corners mc psrr-zeros crossings levels swing swing-slow_cold swing-fast_hot layout layout-rc taps-rc ota-rc wakeup-rc rules model datasheet figures check test signoff clean
.DELETE_ON_ERROR:
.PRECIOUS: xschem/%.sch

all: netlist

help:
	@echo 'Designer targets (times are for one run on an idle core):'
	@echo '  make typ VIN=0.25 PD=0   whole modulator at typical, prints the recovered input      10 min'
	@echo '  make typ PD=1            power-down bench at typical, 27 C                           3 min'
	@echo '  make netlist             every netlist under build/, the sequencer through the flow  1 min'
	@echo '  make layout              tap array, int_cap and OTA GDS, rule script, DRC, LVS, pex  1 min'
	@echo '  make layout-rc           taps-rc, ota-rc, then wakeup-rc                             14 min'
	@echo '  make taps-rc             tap array with wire resistance: weights and coupling        1 min'
	@echo '  make ota-rc              OTA loop at every corner, tap array and OTA with wire R     1 min'
	@echo '  make wakeup-rc           wake-up run at typical, tap array and OTA with wire R       12 min'
	@echo '  make model               real-number model bench at every corner                     3 min a corner'
	@echo '  make corners             every bench at every corner                                 60 min on 8 cores'
	@echo '  make mc                  50-sample mismatch sets of psrr, tap_weights and ota_loop   10 min on 8 cores'
	@echo '  make check               unit tests, then signoff run on every configuration         18 min on 8 cores'
	@echo '  make datasheet           doc/datasheet.md and its plots from the last signoff run    8 min'
	@echo '  make figures             OTA schematic and the three layout pictures in doc/        1 min'
	@echo '  make psrr-zeros          psrr with the DAC held at all zeros, 50 samples, slow_cold  5 min'
	@echo '  make crossings           shortest bench of each block at the crossings               30 min on 8 cores'
	@echo '  make -j4 levels          whole modulator at typical at four levels                   15 min a level'
	@echo '  make -j2 swing           whole modulator at +0.8 FS slow_cold and -0.8 FS fast_hot   15 min a run'
	@echo '  make clean               removes build/'
	@echo 'JOBS=N limits a run to N cores.'

# tools, kit and Python modules, named when one is missing
need-build:
	@$(NEED) kit flow xschem tclsh yosys openroad iverilog python:numpy

need-sim: need-build
	@$(NEED) ngspice signoff

need-layout: need-build
	@$(NEED) magic netgen klayout:klayout.db

# Generated files are committed. Each generator writes into build/generated, and the committed
# copy is replaced only when it differs, so a fresh clone whose checkout times put a generator
# after its output rewrites nothing.
define replace_if_changed
	@if cmp -s $(GENERATED_DIR)/$(notdir $(1)) $(1); then rm -f $(GENERATED_DIR)/$(notdir $(1)); \
	else mv -f $(GENERATED_DIR)/$(notdir $(1)) $(1) && echo "updated $(1)"; fi
endef

# tap weights and resistor lengths
taps: cells/taps.tcl spice/taps.spice

cells/taps.tcl spice/taps.spice &: scripts/taps.py
	@mkdir -p $(GENERATED_DIR)
	@$(PYTHON) scripts/taps.py --tcl $(GENERATED_DIR)/taps.tcl --spice $(GENERATED_DIR)/taps.spice > /dev/null
	$(call replace_if_changed,cells/taps.tcl)
	$(call replace_if_changed,spice/taps.spice)

# bench clock, every corner listed
benches/clock.sp: scripts/clock.py
	@mkdir -p $(GENERATED_DIR)
	@$(PYTHON) scripts/clock.py --cycles 313 --output $(GENERATED_DIR)/clock.sp
	$(call replace_if_changed,$@)

# regular leaf schematics, typed out from their descriptions (ota, strongarm and bias are drawn)
$(GENERATED:%=xschem/%.sch): xschem/%.sch: cells/%.tcl scripts/mksch.tcl
	@mkdir -p $(GENERATED_DIR)
	@tclsh scripts/mksch.tcl $< $(GENERATED_DIR)/$*.sch
	$(call replace_if_changed,$@)

xschem/tap_array.sch xschem/comp_sum.sch: cells/taps.tcl

# xschem needs its own folder under HOME, and undo in memory when several start at once
build/xschem/%.spice: xschem/%.sch | need-build
	@mkdir -p $(HOME)/.xschem build/xschem
	cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' \
	    --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $(CURDIR)/$< > $*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; exit 1; }

# schematic figure for the documents
# xschem's --svg --plotfile page is fixed at 1000 x 700, which shrinks a wide schematic into a
# strip, so the svg is printed at the drawing's own aspect. pngquant keeps the png small.
doc/ota_schematic.png: xschem/ota.sch | need-build
	@$(NEED) rsvg-convert pngquant || { echo "make figures: install Debian's librsvg2-bin and pngquant (.ci/run installs both)"; exit 1; }
	@mkdir -p $(HOME)/.xschem build/figures
	xschem -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' \
	    --command 'xschem zoom_full; xschem print svg $(CURDIR)/build/figures/ota.svg 3000 1500; exit' \
	    $(CURDIR)/$< > build/figures/ota.log 2>&1
	rsvg-convert build/figures/ota.svg -o build/figures/ota.png
	pngquant --force --speed 1 16 --output $@ build/figures/ota.png

figures: doc/ota_schematic.png doc/tap_array_layout.png doc/int_cap_layout.png doc/ota_layout.png

# wake-up sequencer on the kit's cells
build/sequencer.v: rtl/sequencer.sv scripts/synth.tcl | need-build
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/synth.log -c scripts/synth.tcl

# routed sequencer: the core on transistors and, for d_cosim, in Icarus behind the output buffers
ROUTED := build/sequencer_flow/orfs/results/ihp-sg13g2/sequencer/base/6_final.v
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

$(ROUTED): rtl/sequencer.sv flow/config.mk flow/sequencer.sdc scripts/sequencer_flow.tcl | need-build
	tclsh scripts/sequencer_flow.tcl build/sequencer_flow

build/sequencer_core.v build/sequencer_cosim.v &: $(ROUTED) scripts/sequencer_core.py
	$(PYTHON) scripts/sequencer_core.py $< build/sequencer_core.v build/sequencer_cosim.v

build/sequencer_core.spice: build/sequencer_core.v scripts/spice_netlist.tcl
	tclsh scripts/spice_netlist.tcl $< $@

# the kit's models draw a harmless 'sorry' for every ifnone path
build/sequencer_cosim.vvp: build/sequencer_cosim.v build/sequencer_core.v
	iverilog -g2012 -s sequencer_cosim -o $@ $^ $(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v \
	    > build/sequencer_cosim.log 2>&1 || { echo "iverilog failed on the sequencer's core, see build/sequencer_cosim.log"; exit 1; }

netlist: $(NETLISTS) build/sequencer_core.spice build/sequencer_cosim.vvp benches/clock.sp

# drawn blocks
# Magic exits 0 after an error in its script, so the GDS is removed first and must exist after.
# scripts/extblock.py then adds what Magic leaves out of the resistors. rhigh is the only 0.5 um
# wide resistor body in the OTA, which tells it from rppd in the GDS.
RESISTIVE := tap_array ota
EXTBLOCK_ota := --rhigh-width 0.5

build/layout/%.gds: layout/%.tcl | need-layout
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@! grep -m1 -B2 '^Error' build/layout/$*.log
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/$*.log)"; exit 1; }
	@grep '^$*:' build/layout/$*.log
	$(if $(filter $*,$(RESISTIVE)),$(KLAYOUT_PYTHON) scripts/extblock.py $(EXTBLOCK_$*) $@)

build/layout/tap_array.gds: cells/tap_array.tcl cells/taps.tcl layout/sizes.tcl scripts/extblock.py
build/layout/int_cap.gds: cells/int_cap.tcl layout/sizes.tcl
build/layout/ota.gds: scripts/extblock.py

rules: $(LAYOUTS)
	@for gds in $(LAYOUTS); do $(KLAYOUT_PYTHON) scripts/rules.py $$gds || exit 1; done

DRAWN := $(LAYOUTS:build/layout/%.gds=%)

layout: $(LAYOUTS) $(DRAWN:%=build/xschem/%.spice) rules | need-sim
	@status=0; for cell in $(DRAWN); do signoff run $(CORES) signoff/$$cell.toml --only drc,lvs,pex || status=1; done; exit $$status

# tap array and OTA with wire resistance, outside CI
# The whole-modulator configuration is copied with only their parasitics changed, so that the
# copy follows every other change to signoff/gotfir.toml. int_cap keeps "c", since its plates
# and straps are wide.
RC_CONFIG := build/rc/gotfir_rc.toml
RC_CELLS := tap_array ota

$(RC_CONFIG): signoff/gotfir.toml
	@mkdir -p build/rc
	awk -v cells=" $(RC_CELLS) " '/^name = / { name = $$3; gsub(/"/, "", name) } \
	    /^parasitics = "c"$$/ && index(cells, " " name " ") { $$0 = "parasitics = \"rc\"" } { print }' $< > $@
	@[[ $$(grep -c '^parasitics = "rc"$$' $@) == $(words $(RC_CELLS)) ]] || { echo "$<: $(RC_CELLS) each drawn at parasitics = \"c\" expected"; rm -f $@; exit 1; }

# weights and coupling with wire resistance, the OTA's loop at every corner, then the wake-up run
# at typical, all with wire resistance
layout-rc: taps-rc ota-rc wakeup-rc

ota-rc: netlist $(LAYOUTS) $(RC_CONFIG) | need-sim
	$(SIM) --out build/signoff/ota_rc $(RC_CONFIG) ota_loop --samples 0 | grep -E '^(ota_loop|row|Not)'

taps-rc: build/layout/tap_array.gds build/xschem/tap_array.spice | need-sim
	$(SIM) --out build/signoff/tap_array_rc signoff/rc/tap_array_rc.toml tap_weights | grep -E '^(tap_weights|row|Not)'
	$(PYTHON) scripts/tap_coupling.py --max-ff 1 build/signoff/tap_array_rc/netlists/tap_array.spice

wakeup-rc: netlist $(LAYOUTS) $(RC_CONFIG) | need-sim
	$(SIM) --out build/signoff/wakeup_rc $(RC_CONFIG) wakeup --corner typical | grep -E '^(wakeup|row|Not)'

# a picture of each drawn block, as wide as its shape needs
PNG_WIDTH_int_cap := --width 1000
PNG_WIDTH_ota := --width 800

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	@$(NEED) pngquant klayout:klayout.lay
	@mkdir -p build/figures
	$(KLAYOUT_PYTHON) scripts/layout_png.py $(PNG_WIDTH_$*) $< build/figures/$*_layout.png
	pngquant --force --speed 1 32 --output $@ build/figures/$*_layout.png

# designer runs
typ-arguments:
	@[[ "$(VIN)" =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$$ ]] || { echo "make typ: VIN=$(VIN) is not a number"; exit 2; }
	@awk 'BEGIN { exit !($(VIN) >= -1 && $(VIN) <= 1) }' || { echo "make typ: VIN=$(VIN) lies outside -1 to +1 of full scale"; exit 2; }
	@[[ "$(PD)" == 0 || "$(PD)" == 1 ]] || { echo "make typ: PD=$(PD) must be 0 or 1"; exit 2; }

TYP_OUT := build/signoff/typ

typ: typ-arguments | need-sim need-layout
	@echo "typ: building the netlists and the layouts"
	@$(MAKE) --no-print-directory -s netlist $(LAYOUTS)
	@if [[ "$(PD)" == 1 ]]; then \
	    echo "typ: power-down bench at typical, 27 C (about 3 minutes)"; \
	    $(SIM) --out $(TYP_OUT) $(CONFIG) powerdown --corner typical --at temp=27 > build/typ.log 2>&1 \
	        || { echo "typ: the run failed (see build/typ.log)"; exit 1; }; \
	    grep -E '^(powerdown|row)' build/typ.log; \
	else \
	    echo "typ: whole modulator at typical, VIN=$(VIN) FS, drawn blocks extracted (about 10 minutes)"; \
	    $(SIM) --out $(TYP_OUT) $(CONFIG) typical --corner typical --at vin_fs=$(VIN) > build/typ.log 2>&1 \
	        || { echo "typ: the run failed (see build/typ.log)"; exit 1; }; \
	    post=$$(find $(TYP_OUT) -name post.log | head -1); \
	    [[ -s "$$post" ]] || { echo "typ: the run left no post.log under $(TYP_OUT) (see build/typ.log)"; exit 1; }; \
	    echo "typ: recovering the input at VIN=$(VIN) FS from $$post"; \
	    grep -E '^(valid_us|density|supply_ua|vref_ua|power_mw|x_peak_v|longest_run|recovered_fs|error_pct_fs) = ' "$$post" \
	        | sed 's/^/typ: VIN=$(VIN) FS: /'; \
	    grep -qE '^error_pct_fs = ' "$$post" || { echo "typ: $$post gives no recovered error"; exit 1; }; \
	fi

corners: netlist $(LAYOUTS) | need-sim
	$(SIM) $(CONFIG) wakeup model noise ota_loop cm_loop bias_start quantizer powerdown tap_weights

mc: netlist $(LAYOUTS) | need-sim
	$(SIM) $(CONFIG) psrr tap_weights ota_loop

# outside CI
psrr-zeros: netlist $(LAYOUTS) | need-sim
	$(SIM) --out build/signoff/psrr_zeros $(CONFIG) psrr --corner slow_cold --at dac=0

crossings: netlist $(LAYOUTS) | need-sim
	signoff run $(CORES) $(CROSSINGS)

# conversion at four levels and signs at typical, each in a folder of its own (make -j4 levels)
LEVELS := -0.75 -0.25 0.25 0.75
levels: $(LEVELS:%=level%)

level%: netlist $(LAYOUTS) | need-sim
	$(SIM) --out build/signoff/level$* $(CONFIG) typical --corner typical --at vin_fs=$* \
	    | grep -E '^(typical|row|Not)'

# integrator swing at the ends of the input range, on the whole modulator (make -j2 swing)
swing: swing-slow_cold swing-fast_hot

swing-slow_cold: netlist $(LAYOUTS) | need-sim
	$(SIM) --out build/signoff/$@ $(CONFIG) wakeup --corner slow_cold --at vin_fs=0.8 \
	    | grep -E '^(wakeup|row|Not)'

swing-fast_hot: netlist $(LAYOUTS) | need-sim
	$(SIM) --out build/signoff/$@ $(CONFIG) wakeup --corner fast_hot --at vin_fs=-0.8 \
	    | grep -E '^(wakeup|row|Not)'

# real-number model at every corner, fed by block runs there
model: netlist $(LAYOUTS) | need-sim
	$(SIM) $(CONFIG) model | grep -E '^(model|row|Not)'

# datasheet and its plots from the last signoff run of signoff/gotfir.toml
DATASHEET_RUN ?= build/signoff/gotfir
datasheet:
	@$(NEED) python:numpy python:matplotlib
	$(PYTHON) scripts/datasheet.py --run $(DATASHEET_RUN) --output doc --jobs $(or $(JOBS),4)

# the test command
test: build/sequencer.v
	$(PYTHON) -m pytest -q tests
	tclsh benches/sequencer.tcl | tee build/sequencer_tb.log
	grep -qx 'failures = 0' build/sequencer_tb.log && grep -qx 'unknown_outputs = 0' build/sequencer_tb.log

signoff: netlist $(LAYOUTS) | need-sim
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $(CORES) $$config || status=1; \
	done; echo "signoff/pending:"; cat signoff/pending; exit $$status

check: netlist test layout signoff

clean:
	rm -rf build
