# Power grid of phy_logic, the top that holds the 18 slices and the core as blocks
# The kit's grid for a top with blocks (BLOCKS_grid_strategy.tcl), with one change: the M1 and M2
# rails meet through a V1 cut every 1.08 um instead of a full array. The kit's full array put a
# cut every 36 nm along every rail, 2.9 million V1 cuts over the top's 909 um rows, and the
# detailed router loaded them into every worker: it peaked at 13 to 14 GB with 19 cells of the top's
# own (doc/notes/flow-top-route-memory.md). The top's own cells are only the wires' buffers and the
# clock trees' buffers; a cell sits at most 0.54 um of M1 rail from a cut, about 38 ohm on the
# kit's M1 estimate, and the M2 rail still meets every M5 stripe.

# Global connections
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSS$} -ground

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Standard-cell grid of the top
# Followpins on M1 and M2 at the row pair pitch, the kit's rail width; a ring on M5 and M6 and
# stripes on M6 every 4.32 um, as the kit has them, so that the blocks' M5 pins and the top's
# stripes line up as in the kit's grid. The top's own M5 stripes, which only its rows use, stand
# every 8.64 um instead of the kit's 2.16: each one joins every rail through a V2, V3 and V4 stack,
# 97,078 cuts on each of those layers at 2.16 um that the detailed router loaded into every box,
# and a quarter of them cut its first pass from 8.7 to 7.2 minutes. The top's own cells are
# buffers; their static drop rose from 1.2 to 5.2 mV, within the 14 mV target
# (doc/notes/flow-first-route-passes.md).
define_pdn_grid -name {top} -voltage_domains {CORE} -pins {M6}
add_pdn_stripe -grid {top} -layer {M1} -width {0.018} -pitch {0.54} -offset {0} -followpins
add_pdn_stripe -grid {top} -layer {M2} -width {0.018} -pitch {0.54} -offset {0} -followpins
add_pdn_ring -grid {top} -layers {M5 M6} -widths {0.504 0.544} -spacings {0.096} \
  -core_offset {0.504}
add_pdn_stripe -grid {top} -layer {M5} -width {0.12} -spacing {0.072} -pitch {8.64} \
  -offset {1.50} -extend_to_core_ring
add_pdn_stripe -grid {top} -layer {M6} -width {0.288} -spacing {0.096} -pitch {4.32} \
  -offset {1.504} -extend_to_core_ring

# One V1 cut every 1.08 um along the rails, two rows' height (see the head of this file)
add_pdn_connect -grid {top} -layers {M1 M2} -cut_pitch {1.08 1.08}
add_pdn_connect -grid {top} -layers {M2 M5}
add_pdn_connect -grid {top} -layers {M5 M6}

# Blocks: the top's M6 stripes meet each block's M5 grid over the block, with the kit's row halo
# around it so that the grid leaves the blocks' pins free
set block_masters {}
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master isBlock] && [lsearch $block_masters [$master getName]] < 0} {
    lappend block_masters [$master getName]
  }
}
if {[llength $block_masters] != 2} {
  error "top grid: [llength $block_masters] block masters ($block_masters), not the slice and the core"
}
set halo_x $::env(MACRO_ROWS_HALO_X)
set halo_y $::env(MACRO_ROWS_HALO_Y)
define_pdn_grid -macro -cells $block_masters -halo "$halo_x $halo_y $halo_x $halo_y" \
  -voltage_domains {CORE} -name {blocks}
add_pdn_connect -grid {blocks} -layers {M5 M6}
