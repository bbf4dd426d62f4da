# Core window for global placement
# Blockages cover the strip above the slices left and right of a window centred over the middle of
# the 18 slices, so that the core's registers, and the core clock's tree with them, stay together
# and no slice is more than half the strip away.
# They hold only while the core is placed globally: the detailed placer counts the tap cells under
# them as out of their rows, and the buffers of the long slice-to-core wires and of the clock trees
# must find a row wherever they are put.
set block [ord::get_db_block]
if {[info exists ::core_window_blockages]} {
  # Global placement leaves some of the core's cells over the blockages, pulled there by a slice pin
  # below, among them the core's registers toward far slices. Those spread the core clock's tree
  # over 475 um and put its leaves up to 110 ps apart, so each is moved sideways into the window
  # before the blockages go, and legalised there.
  set moved 0
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq "lane_slice" || [$inst getPlacementStatus] ne "PLACED"} continue
    lassign [$inst getLocation] x y
    set width [[$inst getMaster] getWidth]
    if {$y < $::core_window_bottom} continue
    if {$x < $::core_window_left} {
      $inst setLocation $::core_window_left $y
      incr moved
    } elseif {$x + $width > $::core_window_right} {
      $inst setLocation [expr {$::core_window_right - $width}] $y
      incr moved
    }
  }
  foreach blockage $::core_window_blockages {
    odb::dbBlockage_destroy $blockage
  }
  unset ::core_window_blockages
  puts "core window: $moved cells moved into the window, blockages removed"
  return
}

set dbu [$block getDefUnits]
set core [$block getCoreArea]
set slice_top {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq "lane_slice"} {
    set slice_top [expr {[$core yMin] + [[$inst getMaster] getHeight]}]
    break
  }
}
if {$slice_top eq {}} {
  error "core window: no lane_slice in the design"
}
set centre [expr {[$core xMin] + round(($::env(SLICE_MARGIN_UM) + 9 * $::env(SLICE_PITCH_UM)) * $dbu)}]
set half_window [expr {round(($::env(CORE_WINDOW_UM) / 2.0) * $dbu)}]
set ::core_window_left [expr {$centre - $half_window}]
set ::core_window_right [expr {$centre + $half_window}]
set ::core_window_bottom $slice_top
set ::core_window_blockages [list \
  [odb::dbBlockage_create $block [$core xMin] $slice_top $::core_window_left [$core yMax]] \
  [odb::dbBlockage_create $block $::core_window_right $slice_top [$core xMax] [$core yMax]]]
puts "core window: $::env(CORE_WINDOW_UM) um centred at [expr {$centre / double($dbu)}] um"
