# sar_ctrl on sky130hd

export DAECAL_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DAECAL_ROOT)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DAECAL_ROOT)/flow/sar_ctrl.sdc

# Corners
# These are the kit's nearest to the converter's range of 1.62 to 1.98 V and -40 to 85 C. At
# 1.60 V the cells are slower at -40 C than at 100 C, so ss_n40C_1v60 is the slowest point of the
# range, and ff_n40C_1v95 the fastest.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair slew and load with a margin, because the routed nets come out longer than estimated
export SLEW_MARGIN = 20
export CAP_MARGIN = 20

# Floorplan and placement
# A site kept free on either side of each cell leaves the detailed router room to reach the pins
# and halves the time of pin access. The core is large enough for global routing to move wires
# off met1 and met2 (see fastroute.tcl) without congestion, which it does not at 40%.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export PRE_GLOBAL_PLACE_TCL = $(DAECAL_ROOT)/flow/fanout_margin.tcl
export PRE_DETAIL_PLACE_TCL = $(DAECAL_ROOT)/flow/tie_padding.tcl
export PRE_CTS_TCL = $(DAECAL_ROOT)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DAECAL_ROOT)/flow/tie_padding.tcl

# Clock tree
# The SDC's fanout limit of 10 binds the tree's leaves too. Timing is repaired after the tree in
# POST_CTS_TCL, against the SDC read again with the tree built. The flow has unset SDC_FILE by
# then, so the script finds the SDC as DAECAL_SDC.
export CTS_CLUSTER_SIZE = 10
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DAECAL_ROOT)/flow/post_cts.tcl
export DAECAL_SDC = $(SDC_FILE)

# Global routing
export FASTROUTE_TCL = $(DAECAL_ROOT)/flow/fastroute.tcl
