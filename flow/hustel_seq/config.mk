# Test sequencer on sky130hd, for the stock OpenROAD-flow-scripts
SEQUENCER_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW_DIR)/../..)
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hustel_seq
export DESIGN_NICKNAME = hustel_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/hustel_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_FLOW_DIR)/constraint.sdc

# repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Port delays count from the mean clock arrival, which exists only once the tree is
# built. We skip the flow's repair after the tree and repair in post_cts.tcl with the
# constraints read again. SDC_FILE is unset by then, so the path goes under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

# Without non-default rules on the tree, because repair_timing after the tree
# otherwise stops with ODB-0445.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none

# floorplan for a few dozen cells, wide enough for one strap of each upper grid layer
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5
