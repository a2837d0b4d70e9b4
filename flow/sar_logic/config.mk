# ----------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of the SAR logic
# ----------------------------------------------------------------------------

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT    := $(abspath $(FLOW_DESIGN_DIR)/../..)

export DESIGN_NAME        = sar_logic
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_logic.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ============================================================================
# Corners
# ============================================================================

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ============================================================================
# Floorplan and placement
# ============================================================================

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DESIGN_DIR)/make_tracks.tcl

# ============================================================================
# Clock tree
# ============================================================================

# The tree is built on the gated clock alone. The free clock reaches the
# five wake flops and the clock gate straight from the pin, because every
# buffer on it would run in SLEEP and cost about 0.5 uW there. Liberty's
# fanout limit of 8 binds the tree as well.
export CTS_ARGS           = -clk_nets gclk \
                            -sink_clustering_enable \
                            -sink_clustering_size 8 \
                            -distance_between_buffers 100 \
                            -dont_use_dummy_load \
                            -repair_clock_nets

# ============================================================================
# Routing
# ============================================================================

export FASTROUTE_TCL      = $(FLOW_DESIGN_DIR)/fastroute.tcl

# The kit's decap cells draw Metal1 that the router does not see when they
# are placed after it, so only plain fillers are used, and they are placed
# ahead of detailed routing.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DESIGN_DIR)/fill_before_route.tcl
