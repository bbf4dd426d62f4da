# Slice placement in lane order

# Put slice i at lane i's place along the bottom of the core area, lanes 0 to 7 left of the clock
# lane's place and 8 to 16 right of it, so that every slice sits above its own lane
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set core [$block getCoreArea]
set pitch [expr {round(50.0 * $dbu)}]
set placed {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] ne "lane_slice"} continue
  if {![regexp {\[([0-9]+)\\?\]} [$inst getName] -> lane]} {
    error "slice placement: no lane number in [$inst getName]"
  }
  set slot [expr {$lane < 8 ? $lane : $lane + 1}]
  $inst setOrient R0
  $inst setLocation [expr {[$core xMin] + $slot * $pitch}] [$core yMin]
  $inst setPlacementStatus FIRM
  lappend placed $lane
}
set lanes {}
for {set lane 0} {$lane < 17} {incr lane} {
  lappend lanes $lane
}
if {[lsort -integer $placed] ne $lanes} {
  error "slice placement: found lanes [lsort -integer $placed], not 0 to 16"
}
puts "slice placement: 17 slices at a pitch of 50 um, clock lane's place [expr {[$core xMin] / double($dbu) + 8 * 50}] um"

# Keep the core at the clock lane's place
# Blockages cover the strip above the slices left and right of a window centred on the clock
# lane's place, except a band just above the slices, which keeps room for the buffers of the
# long slice-to-core wires.
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq "lane_slice"} {
    set slice_top [expr {[$core yMin] + [[$inst getMaster] getHeight]}]
    break
  }
}
set centre [expr {[$core xMin] + round(8.5 * $pitch)}]
set half_window [expr {round(($::env(CORE_WINDOW_UM) / 2.0) * $dbu)}]
set band [expr {round(5.4 * $dbu)}]
odb::dbBlockage_create $block [$core xMin] [expr {$slice_top + $band}] [expr {$centre - $half_window}] [$core yMax]
odb::dbBlockage_create $block [expr {$centre + $half_window}] [expr {$slice_top + $band}] [$core xMax] [$core yMax]
puts "slice placement: core window of $::env(CORE_WINDOW_UM) um centred at [expr {$centre / double($dbu)}] um"
