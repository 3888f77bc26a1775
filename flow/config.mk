# camdcc_seq on the stock OpenROAD flow, ihp-sg13g2

export DESIGN_NAME = camdcc_seq
export DESIGN_NICKNAME = camdcc_seq
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/camdcc_seq.sv)
export SDC_FILE = $(FLOW_DIR)camdcc_seq.sdc

# slow and fast Liberty, repaired and timed together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack for flow/seq_flow.py, after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)slack.tcl
