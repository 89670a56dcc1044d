export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

GOTFIR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

ifeq ($(strip $(WORK_HOME)),)
  $(error WORK_HOME must name a folder of the run's own, as scripts/sequencer_flow.tcl does)
endif

# design
export VERILOG_FILES = $(GOTFIR_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(GOTFIR_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# the macro's supply runs from 1.08 to 1.32 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# cells
# scan, latch, delay and three-state cells stay out, as in scripts/synth.tcl
export DONT_USE_CELLS += sg13g2_sdf* sg13g2_dl* sg13g2_ebufn* sg13g2_einvn*
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# floorplan
# The platform's power grid needs a core of about 54 um across for its TopMetal1 straps.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6

# clock tree
# Liberty's fanout limit of 8 holds for the clock net too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN = 0.1

# routing
# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get 0.48 um across and
# 0.42 um up. The flow takes both settings only as Tcl files, which are written to the work
# folder when their text changes.
define SEQUENCER_TRACKS
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $$layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
endef

define SEQUENCER_FASTROUTE
set_global_routing_layer_adjustment $$::env(MIN_ROUTING_LAYER)-$$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $$::env(MIN_ROUTING_LAYER)-$$::env(MAX_ROUTING_LAYER)
endef

export MAKE_TRACKS = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl
ifneq ($(file <$(MAKE_TRACKS)),$(SEQUENCER_TRACKS))
  $(file >$(MAKE_TRACKS),$(SEQUENCER_TRACKS))
endif
ifneq ($(file <$(FASTROUTE_TCL)),$(SEQUENCER_FASTROUTE))
  $(file >$(FASTROUTE_TCL),$(SEQUENCER_FASTROUTE))
endif
