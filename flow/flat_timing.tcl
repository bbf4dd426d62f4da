# Flat timing of the assembled phy_logic at one corner
# Run by benches/flow.py in a fresh sta session for each corner, with FLOW_TOP, FLOW_SLICE,
# FLOW_CORE, FLOW_CORNER, FLOW_LIBS, PHY_SDC and WORD_INTERFACE_SDC set. The blocks' abstract views
# hold no path between two of their clock ports, so the top's, the core's and every slice's routed
# netlist are read here together, each block with its own parasitics.

# Load the corner's Liberty and the three levels' routed netlists
set corner $::env(FLOW_CORNER)
foreach library $::env(FLOW_LIBS) { read_liberty $library }
read_verilog $::env(FLOW_TOP)/6_final.v
read_verilog $::env(FLOW_SLICE)/6_final.v
read_verilog $::env(FLOW_CORE)/6_final.v
link_design phy_logic

# Read the sign-off constraints with the trees built
set ::clock_tree_built 1
read_sdc $::env(PHY_SDC)

# Read the top's parasitics, then the core's and each slice's at its own instance
read_spef $::env(FLOW_TOP)/6_final.spef
set cores [get_cells -filter "ref_name == phy_core" *]
if {[llength $cores] != 1} {
  error "flat timing: [llength $cores] phy_core instances, not 1"
}
read_spef -path [get_full_name $cores] $::env(FLOW_CORE)/6_final.spef
set slices [get_cells -filter "ref_name == lane_slice" *]
# One slice a lane: every tap of tx_word_clk but the core's
set lanes [expr {[llength [get_ports {tx_word_clk[*]}]] - 1}]
if {$lanes <= 0 || [llength $slices] != $lanes} {
  error "flat timing: [llength $slices] lane_slice instances for $lanes lanes"
}
foreach slice $slices {
  read_spef -path [get_full_name $slice] $::env(FLOW_SLICE)/6_final.spef
}
puts "flat timing: read the core's parasitics and the slice parasitics at [llength $slices] instances"

source [file join [file dirname [info script]] timing_report.tcl]
report_timing_figures $corner
report_word_ports
report_electrical $corner
report_toggle_paths $corner
report_core_divider [get_pins [get_full_name $cores]/clk_core_root/A]

# Receive registers of the clock lane's slice, the last lane, whose word clock the logic ties low
# The report's constant clock pins may hold these alone.
set clock_lane -1
foreach slice $slices {
  if {![regexp {\[([0-9]+)\]} [get_full_name $slice] -> lane]} {
    error "flat timing: no lane number in [get_full_name $slice]"
  }
  if {$lane > $clock_lane} {
    set clock_lane $lane
    set clock_slice [get_full_name $slice]
  }
}
puts "== clock lane receive registers"
puts "$clock_slice [clock_pins_behind $clock_slice/rx_word_clk]"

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

report_worst_paths
