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
export PLACE_DENSITY ?= 0.60
export PDN_TCL = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl

# Route on M2 to M5, so that the top's M6 stripes and wires pass over the slice
# The slice's abstract blocks every layer that it uses, and the top's grid reaches the slice's M5
# ring from M6 (PDN-0006 otherwise).
export MAX_ROUTING_LAYER = M5

# Lane ports on the bottom edge, core ports on the top
export IO_CONSTRAINTS = $(FLOW_DIR)/slice_pins.tcl

# Repair hold after the tree, in the hook below
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 10
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SKIP_LAST_GASP = 1
export SKIP_INCREMENTAL_REPAIR = 1
export REMOVE_ABC_BUFFERS = 1
export SKIP_REPORT_METRICS = 1
export GPL_TIMING_DRIVEN = 0
