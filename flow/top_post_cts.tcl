# Repair after the top's clock tree, then the clock windows at every slice

# Put each slice's word clock pin back on its port's own net
# tx_word_clk[17] also clocks the core's divider, so the tree builder gave the clock lane's slice a
# tree of its own beside the registers' and put two buffers before its pin, 86 to 178 ps after the
# port, where the slice's window allows 20 ps and every other slice takes its port straight. The
# pin goes back onto the port's net, and the buffers that then drive nothing are removed.
proc word_clock_from_port {} {
  set block [ord::get_db_block]
  set moved 0
  set removed 0
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "lane_slice"} continue
    if {![regexp {\[([0-9]+)\\?\]} [$inst getName] -> lane]} {
      error "word clock: no lane number in [$inst getName]"
    }
    set port [$block findBTerm "tx_word_clk\[$lane\]"]
    if {$port eq "NULL"} {
      error "word clock: no port tx_word_clk\[$lane\]"
    }
    set pin [$inst findITerm tx_word_clk]
    set net [$pin getNet]
    if {$net eq [$port getNet]} continue
    $pin disconnect
    $pin connect [$port getNet]
    incr moved

    # Remove the buffers that drove only this pin, up to the port's net
    while {$net ne [$port getNet] && [llength [$net getITerms]] == 1 && ![llength [$net getBTerms]]} {
      set buffer [[lindex [$net getITerms] 0] getInst]
      if {![string match BUF* [[$buffer getMaster] getName]]} break
      set input [[$buffer findITerm A] getNet]
      odb::dbInst_destroy $buffer
      odb::dbNet_destroy $net
      incr removed
      set net $input
    }
  }
  puts "word clock: $moved slice pins moved onto their ports' nets, $removed buffers removed"
  return $moved
}
if {[word_clock_from_port]} {
  estimate_parasitics -placement
}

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
