# lane_slice on ASAP7
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR ?= $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM = asap7
export DESIGN_NAME = lane_slice
export DESIGN_NICKNAME = lane_slice

# Package first, then every other module
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/phy_pkg.sv $(filter-out $(RTL_DIR)/phy_pkg.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SDC_FILE = $(FLOW_DIR)/slice.sdc
export ABC_CLOCK_PERIOD_IN_PS = 500

# Own names, because the flow unsets SDC_FILE before the hooks run
export PHY_SDC = $(FLOW_DIR)/slice.sdc
export WORD_INTERFACE_SDC ?= $(FLOW_DIR)/word_interface.sdc

# Synthesise on the slow corner, repair and time on both, and write both abstract views
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Outline at the lane pitch (flow/lane_pitch.mk)
# The height, 136 rows inside the margin, holds the slice's 4,562 cells (668 um2 after the flow's
# synthesis, with its lane's training) at 40 % of the core area, about the 37 % at which the
# 3,270-cell slice routed clean in 112 rows. The M4 and M5 ring of the block grid sits inside the
# 1 um margin, where the top's grid reaches it.
include $(FLOW_DIR)/lane_pitch.mk
SLICE_HEIGHT ?= 38.88
export DIE_AREA = 0 0 $(SLICE_PITCH_UM) $(SLICE_HEIGHT)
export CORE_AREA = 1.08 1.08 $(shell echo "$(SLICE_PITCH_UM) - 1.08" | bc) $(shell echo "$(SLICE_HEIGHT) - 1.08" | bc)
# Spread the cells over the whole core area: at 0.60 they left a corner empty and stood at 55 to
# 65 % elsewhere, and the router's first pass found most of its violations among them
export PLACE_DENSITY ?= 0.50
export PDN_TCL = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl

# Route on M2 to M5, so that the top's M6 stripes and wires pass over the slice
# The slice's abstract blocks every layer that it uses, and the top's grid reaches the slice's M5
# ring from M6 (PDN-0006 otherwise).
export MAX_ROUTING_LAYER = M5

# Keep M2 for the cells' pins (flow/fastroute.tcl)
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export M2_ADJUSTMENT = 0.6

# Lane ports on the bottom edge, core ports on the top
export IO_CONSTRAINTS = $(FLOW_DIR)/slice_pins.tcl
# Keep the pins 6 M5 tracks apart, so that the 126 core ports spread over most of the top edge.
# Packed into its right half, they drew the 1,042 hold buffers of the core inputs into one corner
# at up to 90 % of its area, where the first routing pass left half of its violations.
export PLACE_PINS_ARGS = -min_distance 6 -min_distance_in_tracks

# Repair hold after the tree, in the hook below
export HOLD_SLACK_MARGIN = 20
# Let the hold repair add buffers up to 35 % of the slice's cells, not the resizer's 20 %: the
# core-side inputs already take about 1,040 buffers for the slice's own clock tree, and their
# hold allowance (flow/clocks.sdc) stopped the repair at its limit after 1,270 (RSZ-0060)
export HOLD_BUFFER_PERCENT = 35
export SETUP_SLACK_MARGIN = 10
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SKIP_LAST_GASP = 1
export SKIP_INCREMENTAL_REPAIR = 1

# Repair slew to a fifth under the constraints' limit, and again on the global routes, because
# the flat timing checks the routed wires against it (flow/post_grt.tcl)
export SLEW_MARGIN = 20
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/post_grt.tcl
export REMOVE_ABC_BUFFERS = 1
export SKIP_REPORT_METRICS = 1
export GPL_TIMING_DRIVEN = 0
