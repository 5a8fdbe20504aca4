PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CELL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ocalock_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/ocalock_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# The kit's half and full adders put three carry stages on the counter's
# 2.9 ns path, so the incrementers are left to ABC.
export ADDER_MAP_FILE :=

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# REPAIR
# The counter is repaired with 0.1 ns to spare for the routed parasitics.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT   = 100

# Detailed routing is the only step with a seed.
export OR_SEED = 17

# The final report's layout images hang in gui::show_worst_path on this
# design, so the step ends once its reports, ODB and SPEF are written.
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/final_exit.tcl
