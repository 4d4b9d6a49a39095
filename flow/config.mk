# nyatank_ctrl through the stock ORFS flow on ihp-sg13g2 (run by flow/run.sh).
# ORFS includes this file from its own Makefile; paths count from this file's
# folder, so the flow can be run from anywhere.
FLOW_CFG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
NYATANK_ROOT := $(patsubst %/,%,$(dir $(FLOW_CFG_DIR)))

export DESIGN_NAME = nyatank_ctrl
export PLATFORM    = ihp-sg13g2

# SystemVerilog through yosys's built-in slang frontend (read_slang).
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(NYATANK_ROOT)/rtl/nyatank_ctrl.sv
export SDC_FILE      = $(FLOW_CFG_DIR)/constraint.sdc

# Repair at both corners, with the platform's slow (1.08 V, 125 C) and fast
# (1.32 V, -40 C) standard-cell Liberty; hold repaired to 0.1 ns of margin,
# since the final timing (flow/sta.tcl) loads one corner at a time.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# A small die for about 30 cells (15 from synthesis, then port and hold
# buffers and the clock tree). The platform's grid (pdn.tcl) puts TopMetal1
# and TopMetal2 straps 13.6 um into the core and needs a core about 54 um
# wide (a 37 um core, from CORE_UTILIZATION = 30, stopped it with PDN-0185);
# the 17.8 um margins hold its power ring. Core edges on the site grid
# (0.48 um) and the row grid (3.78 um).
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 17.76 18.90 82.08 79.38

# Liberty's fanout limit of 8 binds the clock tree too: at most 8 sinks a
# cluster, and buffers every 100 um from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y) and a global-route
# layer adjustment of 0.3.
export MAKE_TRACKS   = $(FLOW_CFG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CFG_DIR)/fastroute.tcl

# Fill without decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
