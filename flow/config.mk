export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_logic.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# The flow unsets SDC_FILE before the clock tree, so the hook below reads it under this name.
export SAR_LOGIC_SDC = $(SDC_FILE)

# LIBRARIES
# The kit's Liberty, which the bench times with too, rather than the platform's older copy.
# Repair runs at the slow 1.08 V and fast 1.32 V libraries, synthesis at the typical 1.20 V one.
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# SYNTHESIS
export ABC_AREA = 1

# FLOORPLAN
# The core's corner sits on both track pitches and on the row grid (42 x 0.48 um, 6 x 3.78 um),
# and the 20 um margin holds the platform's power ring.
export DIE_AREA = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.6

# The kit's decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# CLOCK TREE
# The kit's Liberty limits every net to a fanout of 8, clock nets included. At 120 kHz the
# smallest buffer is enough, and it takes a third of the tree's power of the default buf_4
# (clock pins reach 140 ps at the typical library).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_1

# TIMING REPAIR
# Repair after the tree runs in the hook below, once the SDC has been read again on the built tree.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1

# ROUTING
# An empty FASTROUTE_TCL drops the platform's layer adjustment of 0.05 for this one.
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3
export OR_SEED = 7

# HOOKS
# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows), so these follow it.
define TRACKS_TCL
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $$layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
endef

define POST_CTS
set ::clock_tree_built 1
source $$::env(SAR_LOGIC_SDC)
set_propagated_clock [all_clocks]
repair_timing_helper
detailed_placement
check_placement -verbose
endef

# The flow sources hooks from files only, so these are written beside its own folders. Every
# step reads this file again, hence the comparison first.
HOOKS := $(abspath $(or $(WORK_HOME),.))/hooks
export MAKE_TRACKS = $(HOOKS)/make_tracks.tcl
export POST_CTS_TCL = $(HOOKS)/post_cts.tcl
$(shell mkdir -p $(HOOKS))
ifneq ($(file < $(MAKE_TRACKS)),$(TRACKS_TCL))
  $(file > $(MAKE_TRACKS),$(TRACKS_TCL))
endif
ifneq ($(file < $(POST_CTS_TCL)),$(POST_CTS))
  $(file > $(POST_CTS_TCL),$(POST_CTS))
endif
