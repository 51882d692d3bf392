# sar10_ctrl through the stock ORFS flow on sg13g2_stdcell (run by tools/logic_flow.py)

SAR10_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SAR10_ROOT := $(abspath $(SAR10_FLOW_DIR)/../..)

export DESIGN_NAME = sar10_ctrl
export DESIGN_NICKNAME = sar10_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SAR10_ROOT)/rtl/sar10_ctrl.sv
export SDC_FILE = $(SAR10_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both Liberty corners, not the typical one alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cell grid; these follow it
export MAKE_TRACKS = $(SAR10_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SAR10_FLOW_DIR)/fastroute.tcl

# Filler cells only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
