PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = zamtherm_control
export PLATFORM = ihp-sg13g2

# DESIGN
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/zamtherm_control.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = SETTLE 256 CYCLES 8192
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the hook finds the SDC under this name.
export ZAMTHERM_SDC_FILE = $(SDC_FILE)

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(WORK_HOME)/hooks/make_tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# TIMING
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair runs after the tree in our own hook, once the SDC has been read again against it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WORK_HOME)/hooks/post_cts.tcl

# FINISH
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export NUM_CORES = 2
