# ==========================================================================
# config.mk  selftest on the stock flow, ihp-sg13g2
# ==========================================================================

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR     := $(abspath $(FLOW_DESIGN_DIR)/..)

# ---- design
export DESIGN_NAME        = selftest
export DESIGN_NICKNAME    = selftest
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sync_bit.sv \
                            $(PROJECT_DIR)/rtl/reset_sync.sv \
                            $(PROJECT_DIR)/rtl/selftest.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform reads the period from the SDC by pattern, which misses a
# period given by a variable. The fastest clock is scan_clk.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# ---- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- floorplan
# The stock grid needs room for its TopMetal2 straps. A die sized from
# CORE_UTILIZATION stops at floorplan with PDN-0185, so both areas are fixed.
export DIE_AREA      = 0 0 200 200
export CORE_AREA     = 20 20 180 180
export PLACE_DENSITY = 0.40

# The platform's tracks miss the cells' grid, which slows detailed routing.
export MAKE_TRACKS   = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# ---- clock tree
# The Liberty fanout limit of 8 binds the tree too. At 100 um between
# buffers the root of clk_ref drove 16 loads.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ---- detailed routing
# Three access points a pin, the default, cost this kit over half a minute
# of pin access and slow the router down. One point a pin routes the block
# clean in a quarter of the time.
export DETAILED_ROUTE_ARGS = -min_access_points 1 -droute_end_iter 64 \
                             -drc_report_iter_step 5 -verbose 1

# ---- repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# ---- fill, without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---- run
export NUM_CORES = 1
