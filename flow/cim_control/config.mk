# Controller flow settings

FLOW_DESIGN := $(abspath $(dir $(DESIGN_CONFIG)))
FLOW_PROJECT := $(abspath $(FLOW_DESIGN)/../..)

export DESIGN_NAME = cim_control
export DESIGN_NICKNAME = cim_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_PROJECT)/rtl/cim_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN)/constraint.sdc

# Time both library corners
# The stock flow repairs only one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the floorplan
# About 80 cells, so the supply rings set the block's size.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Put tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DESIGN)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN)/fastroute.tcl

# Build the clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1

# Report each corner's worst slack after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN)/corner_slack.tcl
