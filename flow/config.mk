# Stock OpenROAD flow settings for the thermometer register on ihp-sg13g2

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = shift_register
export DESIGN_NICKNAME = shift_register
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/shift_register.sv
export SDC_FILE = $(FLOW_SOURCE)/shift_register.sdc
export SYNTH_HDL_FRONTEND = slang

# Both library corners, hold repaired with margin
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# Floorplan for about a hundred cells. The power ring wants a core of about 100 um, 20 um inside the die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.35

# Port buffers cost about 0.1 ns on the falling-edge output path, which has none to spare.
# The comparators' buffers drive up and down, and on[15:0] drives only the unit inverters.
export DONT_BUFFER_PORTS = 1

# Clock tree within Liberty's fanout limit of 8, from strong buffers to keep the
# falling clock edge to on[15:0] short
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 100
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_8 sg13g2_buf_16
export PRE_CTS_TCL = $(FLOW_SOURCE)/clock_tree.tcl

# Decap cells break rule M1.b, so fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Tracks on the cells' grid route in a third of the time
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Figures for flow/run.py
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/final_report.tcl

export OR_SEED = 1
