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
