# Repair after the top's clock tree, then the clock windows at every slice

# Every transmit word, the clock lane's among them, leaves a slice's pin for the lane's port with no
# top cell between them, so the top has nothing there to repair. The slice's abstract view gives
# their clock-to-output arc 340 ps at the slow corner, where the slice's own routed path takes
# about 272 ps, so the top's setup repair spent all its passes on these ports and never reached
# the core. They leave the top's repair only: the slice meets them in its own run, and bench flow
# times them flat with the slices' routed netlists.
proc repair_exclusions {} {
  set words [get_ports {tx_word[*]}]
  set slices [get_cells -filter "ref_name == lane_slice" *]
  if {[llength $words] != 8 * [llength $slices]} {
    error "top repair: [llength $words] tx_word ports for [llength $slices] slices"
  }
  set_false_path -to $words
  puts "top repair: [llength $words] tx_word ports of [llength $slices] slices left out"
}
source [file join [file dirname [info script]] post_cts.tcl]

# Read the windows that the slice's constraints assume
set handle [open $::env(SLICE_SDC)]
set text [read $handle]
close $handle
foreach name {core_latency_early core_latency_late tree_latency_early tree_latency_late} {
  if {![regexp "set $name (-?\[0-9.\]+)" $text -> window($name)]} {
    error "clock windows: no $name in $::env(SLICE_SDC)"
  }
}

# Compare each slice's clocks with the windows and print those outside
# tx_word_clk counts from the logic's edge, and clk_core from tx_word_clk at the same slice. The
# arrivals are the earliest and latest over the corners loaded here, and the flat timing of the
# assembled logic times each corner on its own.
set outside 0
foreach inst [get_cells -filter "ref_name == lane_slice" *] {
  set name [get_full_name $inst]
  set core_pin [get_pins $name/clk_core]
  set word_pin [get_pins $name/tx_word_clk]
  set word_early [get_property $word_pin arrival_min_rise]
  set word_late [get_property $word_pin arrival_max_rise]
  set core_early [expr {[get_property $core_pin arrival_min_rise] - $word_late}]
  set core_late [expr {[get_property $core_pin arrival_max_rise] - $word_early}]
  puts [format "clock windows: %s tx_word_clk %.1f to %.1f ps, clk_core %.1f to %.1f ps after it" \
    $name $word_early $word_late $core_early $core_late]
  if {$word_early < $window(tree_latency_early) || $word_late > $window(tree_latency_late) ||
      $core_early < $window(core_latency_early) || $core_late > $window(core_latency_late)} {
    incr outside
  }
}
if {$outside} {
  puts "clock windows: $outside slices outside tx_word_clk $window(tree_latency_early) to\
    $window(tree_latency_late) ps or clk_core $window(core_latency_early) to\
    $window(core_latency_late) ps, which the flat timing of the assembled logic then shows"
}
