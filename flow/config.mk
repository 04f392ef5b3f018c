# Geosyn calibration logic, ORFS configuration

export DESIGN_NAME = geosyn_cal
export DESIGN_NICKNAME = geosyn_cal
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Read the SystemVerilog through the slang front end
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/geosyn_cal.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# Give abc the clk period
# The stock flow would read the first -period of the SDC as text, which is a
# Tcl variable here.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Repair at both corners
# ss_100C_1v60 is slower than the slowest project corner (1.62 V, 85 C), and
# ff_n40C_1v95 is the kit's fastest view next to its fastest (1.98 V, -40 C).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Re-read the constraints once the tree is built
# Output budgets count from the mean clock arrival at the registers, which
# exists only after CTS, so the stock repair is skipped there and run again
# from post_cts.tcl with the SDC sourced afresh.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export CAL_SDC_FILE = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Route
export DETAILED_ROUTE_END_ITERATION = 20
