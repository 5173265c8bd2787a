# SULCA logic in the stock flow
# SULCA_ROOT is set by flow/flow.tcl, because make runs inside the flow's own folder.

export DESIGN_NAME = sulca_logic
export DESIGN_NICKNAME = sulca_logic
export PLATFORM = ihp-sg13g2

# sources and constraints
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(SULCA_ROOT)/rtl/sulca_clock_gate.sv $(SULCA_ROOT)/rtl/sulca_logic.sv
export SDC_FILE = $(SULCA_ROOT)/flow/constraint.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Leave the ports unbuffered. Input buffers would charge the code bus wiring from
# vdd12 while the macro sleeps, and the macro's own pins sit next to the logic.
export DONT_BUFFER_PORTS = 1

# Keep hold delay off the code pin nets
export PRE_FLOORPLAN_TCL = $(SULCA_ROOT)/flow/code_nets.tcl

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(SULCA_ROOT)/flow/make_tracks.tcl

# clock tree within the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Build the tree from the smallest buffer. At fast_hot a sg13g2_buf_4 leaks about
# 17 nA and a sg13g2_buf_1 about 6 nA, and the tree rests while the macro sleeps.
export CTS_BUF_LIST = sg13g2_buf_1

# routing
export FASTROUTE_TCL = $(SULCA_ROOT)/flow/fastroute.tcl

# Fill with fill cells only. The kit's decap cells leak by gate tunnelling,
# which the power-down current cannot afford.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4

# per-corner slack after the final report
export POST_FINAL_REPORT_TCL = $(SULCA_ROOT)/flow/corner_slack.tcl
