# phy_logic on ASAP7, with the 18 lane slices and the core as hardened blocks
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR ?= $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM = asap7
export DESIGN_NAME = phy_logic
export DESIGN_NICKNAME = phy_logic

# Package first, then every other module; lane_slice and phy_core come in as black boxes from
# their views
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/phy_pkg.sv $(filter-out $(RTL_DIR)/phy_pkg.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The mapper's target, since the period in the constraints is a variable
export ABC_CLOCK_PERIOD_IN_PS = 500

# Own names, because the flow unsets SDC_FILE before the hooks run
export PHY_SDC = $(FLOW_DIR)/constraint.sdc
export SLICE_SDC = $(FLOW_DIR)/slice.sdc
export WORD_INTERFACE_SDC ?= $(FLOW_DIR)/word_interface.sdc

# Slice and core views from their own runs in the same work folder
# The views go in by hand and not through the flow's BLOCKS, whose rule wants a typical view that
# a two-corner abstract does not write.
SLICE_RESULTS = $(WORK_HOME)/results/asap7/lane_slice/base
CORE_RESULTS = $(WORK_HOME)/results/asap7/phy_core/base
export ADDITIONAL_LEFS = $(SLICE_RESULTS)/lane_slice.lef $(CORE_RESULTS)/phy_core.lef
export ADDITIONAL_LIBS = $(SLICE_RESULTS)/lane_slice_slow.lib $(CORE_RESULTS)/phy_core_slow.lib
export ADDITIONAL_GDS = $(SLICE_RESULTS)/6_final.gds $(CORE_RESULTS)/6_final.gds

# Lane ports under their slices, register port and sideband on the top
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# Slices in lane order and the core above them, placed by hand
export MACRO_PLACEMENT_TCL = $(FLOW_DIR)/macros.tcl
export PDN_TCL = $(FLOW_DIR)/top_pdn.tcl

# Buffers that the resizer or the tree builder put off the rows go to the nearest row before each
# legaliser runs: in detailed placement, right after the clock tree is built, and after the
# repairs that follow the tree and global routing
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/top_pre_place.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/top_pre_place.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/top_pre_place.tcl

# Synthesise on the slow corner, repair and time on both, with the blocks' views in each
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES) $(SLICE_RESULTS)/lane_slice_slow.lib $(CORE_RESULTS)/phy_core_slow.lib
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES) $(SLICE_RESULTS)/lane_slice_fast.lib $(CORE_RESULTS)/phy_core_fast.lib

# Floorplan
# Eighteen slices at their pitch (flow/slice.mk) along the bottom, and the core block
# (flow/core_outline.mk) above them in the middle, in the strip of 43.74 um above the 38.88 um
# slices. The strip's rows beside the core, and the band of 8 rows under it, take the top's own
# cells: the buffers of the wires between the slices and the core, and the clock trees.
TOP_HEIGHT ?= 86.94
include $(FLOW_DIR)/lane_pitch.mk
include $(FLOW_DIR)/core_outline.mk
# Keep a column of rows at each end of the row of slices, 2.592 um wide (18 M3 and M5 track pairs,
# 48 sites), clear of the slices' 2 um row halo: with the slices from edge to edge of the core
# area, the halo cut the inner VSS ring off its stripes over the slices, and the strip's ground
# rails were left on an island of their own (doc/notes/flow-top-power-grid-vss.md).
export SLICE_MARGIN_UM = 2.592
export DIE_AREA = 0 0 909.504 $(TOP_HEIGHT)
export CORE_AREA = 2.16 2.16 907.344 $(shell echo "$(TOP_HEIGHT) - 2.16" | bc)
export PLACE_DENSITY ?= 0.35

# Leave the ports unbuffered, so that each slice drives its lane's pins, which lie right under it,
# and no port buffer has to find a row above a 30 um slice
export DONT_BUFFER_PORTS = 1

# Repair after the tree, in the hook below
# The margins cover the change from placement's parasitics to the routed ones: with 10 ps of setup
# and 5 ps of hold the first routed top missed by 14.1 ps of setup on a core path and 12.9 ps of
# hold on a register-port input, and with 20 ps of hold still by 8.2 ps there; 40 ps met it after
# 2,347 hold buffers (doc/notes/flow-top-routed-margins.md)
export HOLD_SLACK_MARGIN = 40
export SETUP_SLACK_MARGIN = 40
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/top_post_cts.tcl
export SKIP_LAST_GASP = 1
export SKIP_INCREMENTAL_REPAIR = 1

# Repair slew to a fifth under the constraints' limit, and again on the global routes, because
# the routed wires between the blocks ran far past it (flow/post_grt.tcl)
export SLEW_MARGIN = 20
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/post_grt.tcl

# Map adders through the gate mapper, not onto the kit's half and full adders: hold repair at the
# top stopped with ODB-1200 on a buffer before a HAxp5 pin, whose timing arcs differ between the
# slow and fast Liberty files
export ADDER_MAP_FILE =

# Drop the mapper's buffers instead of sizing against wire-load delays before placement, where
# the unbuffered reset nets of several thousand loads make every endpoint fail
export REMOVE_ABC_BUFFERS = 1

# Skip the stage metrics, which time every path group again after each step
export SKIP_REPORT_METRICS = 1

# Place without the timing-driven passes, which stopped on an assertion in the timer
# (RequiredCmp::requiredsSave under Rebuffer::fullyRebuffer)
export GPL_TIMING_DRIVEN = 0

# Detailed routing with jemalloc, which hands freed memory back
# The router builds and frees a batch of workers at a time, and under the C library's allocator
# the freed memory stayed with the process: the first top with 18 slices still held 12.9 GB at the
# end of its first pass and peaked at 13.8 GB (doc/notes/flow-top-route-memory.md). The library is
# the system's own, and the router runs with the C library's allocator where it is missing.
JEMALLOC := $(firstword $(wildcard /usr/lib/x86_64-linux-gnu/libjemalloc.so.2 /usr/lib64/libjemalloc.so.2))
do-5_2_route: export LD_PRELOAD = $(JEMALLOC)
do-5_2_route: export MALLOC_CONF = background_thread:true,dirty_decay_ms:1000,muzzy_decay_ms:0
