# kuslo_ctrl on sky130hd, for the stock OpenROAD-flow-scripts Makefile

KUSLO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = kuslo_ctrl
export DESIGN_NICKNAME = kuslo_ctrl
export PLATFORM        = sky130hd

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(KUSLO_ROOT)/rtl/*.sv))
export SDC_FILE           = $(KUSLO_ROOT)/flow/constraint.sdc
export SYNTH_ARGS         = -noabc

# corners
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES   = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# power only, read by power.tcl after the flow
export TYPICAL_LIB_FILE = $(LIBERTY_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# worst slack at each corner, in the final report's session
export POST_FINAL_REPORT_TCL = $(KUSLO_ROOT)/flow/corner_report.tcl

# Port budgets count from the registers' mean clock arrival, which exists only once the tree is
# built. post_cts.tcl reads the SDC again at that point and repairs timing in place of the stock
# step. SDC_FILE is unset in the CTS stage, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KUSLO_ROOT)/flow/post_cts.tcl
export KUSLO_SDC_FILE         = $(SDC_FILE)

# timing repair
export HOLD_SLACK_MARGIN = 0.10
export TNS_END_PERCENT   = 100

# run
export NUM_CORES = 2
export OR_SEED   = 7
