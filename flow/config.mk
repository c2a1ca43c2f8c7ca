# aaf_ctrl on the stock flow, ihp-sg13g2

AAF_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
AAF_ROOT := $(patsubst %/,%,$(dir $(AAF_FLOW_DIR)))

export DESIGN_NAME = aaf_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(AAF_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(AAF_FLOW_DIR)/aaf_ctrl.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the post-tree
# repair finds the constraints under this name.
export AAF_CTRL_SDC = $(AAF_FLOW_DIR)/aaf_ctrl.sdc

# timing corners, Liberty from the platform
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core's corners sit on the site and row grid (0.48 by 3.78 um), 20 um or more
# inside the die to leave room for the power ring.
export DIE_AREA = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export MAKE_TRACKS = $(AAF_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(AAF_FLOW_DIR)/fastroute.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(AAF_FLOW_DIR)/post_cts.tcl

# Decap cells break M1.b in the kit's rules, so the rows are filled with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
