# Cells off the rows, moved to the nearest row before the legaliser runs
# The top's rows stop 2 um short of every block, so the 2.16 um strip between the slices and the
# core above them has none. The resizer buffers the long wires between the blocks at points along
# their routes, and puts some of those buffers in that strip; the legaliser then searched outward
# from there and put one 441 um away, at the far end of the top, and the shared control that it
# buffered took 1.07 ns over the wire back (doc/notes/flow-top-buffers-off-rows.md). Each standard
# cell whose centre lies off every row goes to the nearest place on a row first, and the legaliser
# then only packs it among its neighbours. The step prints how many it moved and the longest move.
# Sourcing the file puts the move in front of every detailed_placement of the step, because the
# clock-tree step legalises the new tree before any hook of its own runs.

proc onto_rows {} {
  set block [ord::get_db_block]
  set dbu [$block getDefUnits]
  set rows {}
  set height 0
  foreach row [$block getRows] {
    set box [$row getBBox]
    lappend rows [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    set height [expr {max($height, [$box yMax] - [$box yMin])}]
  }
  if {![llength $rows]} {
    error "onto rows: the block has no rows"
  }

  # Rows by the band of one row height that they start in
  foreach row $rows {
    lassign $row x0 y0 x1 y1
    dict lappend bands [expr {$y0 / $height}] [list $x0 $x1]
  }

  set moved 0
  set longest 0
  set longest_name ""
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isBlock] || ![$master isCore]} continue
    if {[$inst getPlacementStatus] ni {PLACED UNPLACED SUGGESTED}} continue
    set box [$inst getBBox]
    set width [expr {[$box xMax] - [$box xMin]}]
    set cx [expr {([$box xMin] + [$box xMax]) / 2}]
    set cy [expr {([$box yMin] + [$box yMax]) / 2}]

    # On a row when a row in the centre's band or the one below covers the centre's x
    set band [expr {$cy / $height}]
    set over 0
    foreach key [list $band [expr {$band - 1}]] {
      if {![dict exists $bands $key]} continue
      foreach span [dict get $bands $key] {
        lassign $span x0 x1
        if {$cx >= $x0 && $cx <= $x1} {
          set over 1
          break
        }
      }
      if {$over} break
    }
    if {$over} continue

    # Nearest origin on any row that holds the whole cell
    set best {}
    foreach row $rows {
      lassign $row x0 y0 x1 y1
      if {$x1 - $x0 < $width} continue
      set x [expr {min(max([$box xMin], $x0), $x1 - $width)}]
      set distance [expr {abs($x - [$box xMin]) + abs($y0 - [$box yMin])}]
      if {![llength $best] || $distance < [lindex $best 0]} {
        set best [list $distance $x $y0]
      }
    }
    if {![llength $best]} {
      error "onto rows: no row holds [$inst getName] ([$master getName])"
    }
    lassign $best distance x y
    $inst setLocation $x $y
    incr moved
    if {$distance > $longest} {
      set longest $distance
      set longest_name [$inst getName]
    }
  }
  puts [format "onto rows: %d cells moved onto the rows, the longest %.2f um (%s)" \
    $moved [expr {double($longest) / $dbu}] $longest_name]
}

# Put the move in front of the legaliser, once a step
if {![llength [info procs detailed_placement_without_rows]]} {
  rename detailed_placement detailed_placement_without_rows
  proc detailed_placement {args} {
    onto_rows
    uplevel 1 [list detailed_placement_without_rows {*}$args]
  }
}
