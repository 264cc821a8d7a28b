GIRDER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PDK_ROOT ?= /opt/pdk
KIT_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = vref_cal
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(GIRDER_ROOT)/rtl/vref_cal.sv
export SDC_FILE = $(GIRDER_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's liberty (revision 0.1.4), not the platform's copies (0.1.3)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(GIRDER_ROOT)/flow/make_tracks.tcl

# repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# clock tree: the liberty's fanout limit of 8 holds on the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(GIRDER_ROOT)/flow/fastroute.tcl

# fillers without the decap cells, whose Metal1 reaches into the cell: the fill goes in after
# detailed routing, which does not check it again
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
