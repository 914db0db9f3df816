root := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = search
export PLATFORM = sky130hd

export VERILOG_FILES = $(root)/rtl/search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(root)/flow/search.sdc
export SEARCH_SDC = $(SDC_FILE)

# abc reads the sdc period as picoseconds otherwise
export ABC_CLOCK_PERIOD_IN_PS = 50000

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# timing repair after the tree, with port delays from its mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(root)/flow/post_cts.tcl

# per-corner slack in the final report
export POST_FINAL_REPORT_TCL = $(root)/flow/corners.tcl
