# phy_core on ASAP7, hardened as a block of its own and placed by the top like a slice
# The top that held the core's cells as its own routed clean, but its detailed router peaked at
# 12.8 GB, over the 12 GB a step of the plan, and both levels took 52 minutes
# (doc/notes/flow-top-route-memory.md). The core now runs to its abstract views between the slice
# and the top, and the top holds only the 19 blocks, its clock trees and the wires' buffers.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR ?= $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM = asap7
export DESIGN_NAME = phy_core
export DESIGN_NICKNAME = phy_core

# Package first, then every other module
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/phy_pkg.sv $(filter-out $(RTL_DIR)/phy_pkg.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SDC_FILE = $(FLOW_DIR)/core.sdc
export ABC_CLOCK_PERIOD_IN_PS = 500

# Own names, because the flow unsets SDC_FILE before the hooks run
export PHY_SDC = $(FLOW_DIR)/core.sdc

# Synthesise on the slow corner, repair and time on both, and write both abstract views
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Outline (flow/core_outline.mk), a whole number of the top's tracks and rows
include $(FLOW_DIR)/lane_pitch.mk
include $(FLOW_DIR)/core_outline.mk
export DIE_AREA = 0 0 $(CORE_BLOCK_WIDTH_UM) $(CORE_BLOCK_HEIGHT_UM)
export CORE_AREA = 1.08 1.08 $(shell echo "$(CORE_BLOCK_WIDTH_UM) - 1.08" | bc) $(shell echo "$(CORE_BLOCK_HEIGHT_UM) - 1.08" | bc)
# The core's 7,007 cells after synthesis (977 um2) take about a fifth of the 5,100 um2 inside the
# margin; the outline is set by the pins on its sides, and the cells spread to 40 % for the clock
# tree and the hold buffers that the outputs toward the slices take
export PLACE_DENSITY ?= 0.40
export PDN_TCL = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl

# Route on M2 to M5, so that the top's M6 stripes and wires pass over the core as over a slice
export MAX_ROUTING_LAYER = M5

# Each slice's ports on the side that faces it (flow/core_pins.tcl); the sides carry up to 504
# pins on M4 in 36.72 um, so pins may sit a track apart
export IO_CONSTRAINTS = $(FLOW_DIR)/core_pins.tcl
export PLACE_PINS_ARGS = -min_distance 1 -min_distance_in_tracks

# Core clock root, placed when the netlist is first loaded
export POST_SYNTH_TCL = $(FLOW_DIR)/core_clock.tcl

# Leave the ports unbuffered: a buffer on the output port clk_core, which the root gate drives
# with the core's registers, made the tree builder skip the core clock's net as already buffered
# (CTS-0105), and the core's 822 clock pins hung on the gate unbuffered
export DONT_BUFFER_PORTS = 1

# Repair after the tree, in the hook below
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SKIP_LAST_GASP = 1
export SKIP_INCREMENTAL_REPAIR = 1

# Repair slew to a fifth under the constraints' limit, and again on the global routes, because
# the flat timing checks the routed wires against it (flow/post_grt.tcl)
export SLEW_MARGIN = 20
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/post_grt.tcl

# Map adders through the gate mapper, not onto the kit's half and full adders, whose timing arcs
# differ between the slow and fast Liberty files (ODB-1200 in hold repair)
export ADDER_MAP_FILE =
export REMOVE_ABC_BUFFERS = 1
export SKIP_REPORT_METRICS = 1
export GPL_TIMING_DRIVEN = 0
