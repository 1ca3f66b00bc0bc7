KAPSEG_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KAPSEG_ROOT := $(abspath $(KAPSEG_FLOW)/../..)

export DESIGN_NAME = kapseg_ctrl
export DESIGN_NICKNAME = kapseg_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KAPSEG_ROOT)/rtl/kapseg_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KAPSEG_FLOW)/constraint.sdc
# read again after the tree, where SDC_FILE is unset
export KAPSEG_SDC = $(SDC_FILE)

# repair at both corners, not at one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 45

# fanout of 8 in Liberty binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KAPSEG_FLOW)/post_cts.tcl

export MAKE_TRACKS = $(KAPSEG_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(KAPSEG_FLOW)/fastroute.tcl

# Fillers only: the kit's decaps added 38 nW of DVDD leakage to the block's 178 nW (slow corner).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(KAPSEG_FLOW)/corner_slack.tcl
