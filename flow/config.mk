# hamic_seq through OpenROAD-flow-scripts on IHP SG13G2 (sg13g2_stdcell). Run from the project's root
# with `make flow`, which calls ORFS at $FLOW_HOME with this file and WORK_HOME=build/flow.
# Settings follow `signoff help closing` for ihp-sg13g2.
HAMIC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = hamic_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(HAMIC_FLOW)/../rtl/hamic_seq.sv
export SDC_FILE      = $(HAMIC_FLOW)/constraint.sdc

# timing at both ends of the library, not only typical: slow 1.08 V 125 C, fast 1.32 V -40 C (the
# channel's corners, 1.08 V 0 C and 1.32 V 70 C, lie inside them); the flow repairs hold against the
# fast corner with a margin
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# about 100 flip-flops: a small core, half full
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# the Liberty's fanout limit of 8 binds the clock tree: leaves of at most 8 sinks, buffers on the
# root's way every 100 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and the global
# router's layer adjustment of 0.3
export MAKE_TRACKS   = $(HAMIC_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HAMIC_FLOW)/fastroute.tcl

# filler without decap cells, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
