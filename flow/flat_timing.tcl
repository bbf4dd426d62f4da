# Flat timing of the assembled phy_logic at one corner
# Run by benches/flow.py in a fresh sta session for each corner, with FLOW_TOP, FLOW_SLICE,
# FLOW_CORNER, FLOW_LIBS, PHY_SDC and WORD_INTERFACE_SDC set. The slices' abstract views hold no
# path between two of their clock ports, so the top's and every slice's routed netlist are read
# here together, each slice with its own parasitics.

# Load the corner's Liberty and both levels' routed netlists
set corner $::env(FLOW_CORNER)
foreach library $::env(FLOW_LIBS) { read_liberty $library }
read_verilog $::env(FLOW_TOP)/6_final.v
read_verilog $::env(FLOW_SLICE)/6_final.v
link_design phy_logic

# Read the sign-off constraints with the trees built
set ::clock_tree_built 1
read_sdc $::env(PHY_SDC)

# Read the top's parasitics, then each slice's at its own instance
read_spef $::env(FLOW_TOP)/6_final.spef
set slices [get_cells -filter "ref_name == lane_slice" *]
if {[llength $slices] != 17} {
  error "flat timing: [llength $slices] lane_slice instances, not 17"
}
foreach slice $slices {
  read_spef -path [get_full_name $slice] $::env(FLOW_SLICE)/6_final.spef
}
puts "flat timing: read the slice parasitics at [llength $slices] instances"

# Units and clocks
puts "== units"
report_units
puts "== clocks"
report_clock_properties

# Constraints as read, for the derates
puts "== sdc"
write_sdc $::env(FLOW_REPORT_SDC)
puts [string trim [exec grep set_timing_derate $::env(FLOW_REPORT_SDC)]]

# Ports and clocks left without a constraint
puts "== check_setup"
check_setup -verbose -no_input_delay -no_output_delay -no_clock -generated_clocks
puts "== end check_setup"

# Worst slack
puts "== setup $corner"
report_checks -path_delay max -format slack_only
puts "== hold $corner"
report_checks -path_delay min -format slack_only

# Core clock against tx_word_clk at every slice, from the arrivals at the first loads inside it
# The slice's constraints allow clk_core a window after tx_word_clk, and these figures show where
# the top's trees put it at this corner.
proc first_arrival {net_name edge} {
  set arrivals {}
  foreach pin [get_pins -quiet -of_objects [get_nets $net_name] -filter "direction == input"] {
    if {![get_property $pin is_hierarchical]} {
      lappend arrivals [get_property $pin arrival_${edge}_rise]
    }
  }
  if {![llength $arrivals]} {
    error "flat timing: no load on $net_name"
  }
  return [tcl::mathfunc::[expr {$edge eq "max" ? "max" : "min"}] {*}$arrivals]
}
puts "== core window"
foreach slice $slices {
  set name [string map {[ \\[ ] \\]} [get_full_name $slice]]
  set earliest [expr {[first_arrival $name/clk_core min] - [first_arrival $name/tx_word_clk max]}]
  set latest [expr {[first_arrival $name/clk_core max] - [first_arrival $name/tx_word_clk min]}]
  puts [format "%s %.1f %.1f" [get_full_name $slice] $earliest $latest]
}

# Worst paths, for the log
puts "== paths"
report_checks -path_delay max -group_path_count 1 -digits 1
report_checks -path_delay min -group_path_count 1 -digits 1
puts "== done"
