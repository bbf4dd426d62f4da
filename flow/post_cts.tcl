# Repair after the clock tree
set ::clock_tree_built 1
source $::env(PHY_SDC)

# A level may leave out of its repair the endpoints that only an abstract view times
if {[llength [info procs repair_exclusions]]} {
  repair_exclusions
}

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
