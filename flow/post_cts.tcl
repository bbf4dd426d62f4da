# Repair after the clock tree
set ::clock_tree_built 1
source $::env(PHY_SDC)

# A level may leave out of its repair the endpoints that only an abstract view times
if {[llength [info procs repair_exclusions]]} {
  repair_exclusions
}

# Each input clock's tree root beside its port
# A word clock enters with its measured edge (115 ps for rx_word_clk) and no driving cell, and the
# tree builder puts its root buffer at the middle of the sinks: in the slice 27.7 um of wire from
# rx_word_clk's pin, which slowed the edge to 121.1 ps at the root, past the 120 ps slew limit
# (doc/notes/flow-electrical-checks.md). The root goes to the row nearest its port, where the pin's
# edge reaches it over a micron or two; the root's own drive then carries the tree's first wire.
# The legaliser below gives it a free site.
proc roots_to_ports {} {
  set block [ord::get_db_block]
  set area [$block getCoreArea]
  set moved {}
  foreach clock [all_clocks] {
    if {[get_property $clock is_generated] || [get_property $clock is_virtual]} continue
    foreach source [get_property $clock sources] {
      set port [$block findBTerm [get_full_name $source]]
      if {$port eq "NULL" || [$port getIoType] ne "INPUT"} continue
      set sinks [[$port getNet] getITerms]
      if {[llength $sinks] != 1} continue
      set root [[lindex $sinks 0] getInst]
      if {![string match clkbuf_* [$root getName]]} continue
      set pin [$port getBBox]
      set width [[$root getMaster] getWidth]
      set x [expr {max([$area xMin], min([$pin xCenter] - $width / 2, [$area xMax] - $width))}]
      set y [expr {max([$area yMin], min([$pin yCenter], [$area yMax] - [[$root getMaster] getHeight]))}]
      $root setLocation $x $y
      lappend moved "[$root getName] to [$port getName]"
    }
  }
  puts "clock roots: [llength $moved] moved beside their ports ([join $moved {, }])"
}
roots_to_ports
estimate_parasitics -placement

# Worst hold endpoints before repair, for the log
report_checks -path_delay min -group_path_count 5 -format end

# Repair slew, capacitance and fanout with the tree in place
# The tree and its legaliser move the loads of nets that the repair after placement sized, and
# the flat timing checks the constraints' slew limit on every pin.
repair_design_helper

# Repair setup in a bounded count of passes, then hold
# Each setup move retimes the whole design in 4 to 9 s, so the count keeps the step within the
# bench's time if many endpoints fail; the setup slack that is left is printed either way.
repair_timing_helper -setup -max_passes 150
set hold_limits {}
if {[info exists ::env(HOLD_BUFFER_PERCENT)]} {
  set hold_limits [list -max_buffer_percent $::env(HOLD_BUFFER_PERCENT)]
}
repair_timing_helper -hold {*}$hold_limits

# Legalise, the top's cells off the rows moved first (flow/onto_rows.tcl)
detailed_placement
check_placement -verbose
