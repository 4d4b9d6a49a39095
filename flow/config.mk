# nyatank_search with its code register nyatank_ctrl through the stock ORFS flow
# on ihp-sg13g2 (run by flow/run.sh). The search's parameters are its defaults:
# F_REF_HZ = 52 MHz, the fastest reference, whose windows hold the most cycles.
# ORFS includes this file from its own Makefile; paths count from this file's
# folder, so the flow can be run from anywhere.
FLOW_CFG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
NYATANK_ROOT := $(patsubst %/,%,$(dir $(FLOW_CFG_DIR)))

export DESIGN_NAME = nyatank_search
export PLATFORM    = ihp-sg13g2

# SystemVerilog through yosys's built-in slang frontend (read_slang).
export SYNTH_HDL_FRONTEND = slang
# Area-oriented technology mapping: at 52 MHz the clk domain has about 19 ns
# a cycle, and the ck4 domain's paths are one gate deep.
export ABC_AREA = 1
export VERILOG_FILES = $(NYATANK_ROOT)/rtl/nyatank_ctrl.sv $(NYATANK_ROOT)/rtl/nyatank_search.sv
export SDC_FILE      = $(FLOW_CFG_DIR)/constraint.sdc

# Repair at both corners, with the platform's slow (1.08 V, 125 C) and fast
# (1.32 V, -40 C) standard-cell Liberty; hold repaired to 0.1 ns of margin,
# since the final timing (flow/sta.tcl) loads one corner at a time.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The die: yosys gives about 1,460 generic gates for the search and its
# register (the cross-multiplied compare most of them). The platform's grid
# (pdn.tcl) puts TopMetal1 and TopMetal2 straps 13.6 um into the core and needs
# a core at least 54 um wide; the 17.8 um margins hold its power ring. Core
# edges on the site grid (0.48 um) and the row grid (3.78 um): 184.32 um by
# 181.44 um (48 rows).
export DIE_AREA  = 0 0 220 220
export CORE_AREA = 17.76 18.90 202.08 200.34

# Liberty's fanout limit of 8 binds the clock tree too: at most 8 sinks a
# cluster, and buffers every 100 um from the root. No dummy loads: the tree
# builder's balancing inverters (clkload*) drive no net, so the final timing
# found them without parasitics (7 unannotated drivers) and refused the report.
# CTS_ARGS replaces the stock arguments, so they are all given here.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 -sink_clustering_size 8 -dont_use_dummy_load

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y) and a global-route
# layer adjustment of 0.3.
export MAKE_TRACKS   = $(FLOW_CFG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CFG_DIR)/fastroute.tcl

# Fill without decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
