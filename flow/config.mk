# Ferry-TXclock calibration logic on ASAP7

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)

export PLATFORM    = asap7
export DESIGN_NAME = ferry_ctrl
export DESIGN_NICKNAME = ferry_ctrl

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ferry_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraints.sdc

# Aim synthesis at the fastest clock (div4)
export ABC_CLOCK_PERIOD_IN_PS = 360

# Leave the adders to abc. The kit's half-adder map turns every counter's
# increment into a ripple chain that misses the div4 period by about 0.5 ns.
export ADDER_MAP_FILE =

# Map to the super-low threshold cells. In the regular ones the div4 Gray
# counter misses its period at the slow corner by 0.16 ns after routing.
export ASAP7_USE_VT = SLVT

# Synthesise at the slow corner, repair at both
export CORNER  = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# Repair after the tree from the project's constraints
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export FERRY_SDC = $(FLOW_DIR)constraints.sdc

# Skip the flow's stage reports, which no figure reads
export SKIP_REPORT_METRICS = 1

# Spread the cells so that the detailed router clears its violations
# in four iterations and never reaches its slow stubborn-tile passes
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
export PLACE_DENSITY = 0.50

# Route from the access points that global routing stored. These are the
# stock arguments plus -no_pin_access, which skips a second pin access pass
# that gives the same points.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
