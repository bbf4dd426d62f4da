# Repair after the top's clock tree, then the clock windows at every slice

# Put every clock pin that a top port feeds back on the port's own net
# Each port of tx_word_clk, rx_word_clk and clk_apb feeds block pins alone: a slice's, or the
# core's for tx_word_clk[18], rx_word_clk[17] and clk_apb. The tree builder still puts buffers
# before such pins, and the nearest rows for a buffer lie above the 38.88 um slices, so a slice
# behind them took its clock 72 to 194 ps after its port, where its window allows 20 ps
# (doc/notes/flow-clock-lane-word-clock-tree.md). Every pin at the end of each port's tree goes
# back onto the port's net, and the buffers that then drive nothing are removed. The clock lane's
# slice has its rx_word_clk tied low by the logic, away from any port, and is left alone. Only
# clk_core, which leaves the core for the 18 slices, keeps a tree of the top.
proc clock_ports {} {
  set block [ord::get_db_block]
  set ports {}
  foreach clock [all_clocks] {
    if {[get_property $clock is_generated] || [get_property $clock is_virtual]} continue
    foreach source [get_property $clock sources] {
      set port [$block findBTerm [get_full_name $source]]
      if {$port eq "NULL"} {
        error "clock pins: the source [get_full_name $source] of [get_name $clock] is not a port"
      }
      lappend ports $port
    }
  }
  if {![llength $ports]} {
    error "clock pins: no clock port"
  }
  return $ports
}

# Block pins at the ends of a port's tree, and the tree's buffers and dummy loads
proc clock_tree_of {port} {
  set sinks {}
  set cells {}
  set nets [list [$port getNet]]
  while {[llength $nets]} {
    set net [lindex $nets 0]
    set nets [lrange $nets 1 end]
    foreach iterm [$net getITerms] {
      if {[$iterm getIoType] ne "INPUT"} continue
      set inst [$iterm getInst]
      set master [$inst getMaster]
      if {[$master isBlock]} {
        lappend sinks $iterm
      } elseif {[string match *BUF* [$master getName]] || [string match INV* [$master getName]]} {
        lappend cells $inst
        set output [[$inst findITerm Y] getNet]
        if {$output ne "NULL"} {
          lappend nets $output
        }
      } else {
        error "clock pins: [$inst getName] ([$master getName]) on the tree of [$port getName] is neither a block pin nor a buffer"
      }
    }
  }
  return [list $sinks $cells]
}

proc clock_pins_from_ports {} {
  set block [ord::get_db_block]
  set moved 0
  set removed 0
  foreach port [clock_ports] {
    lassign [clock_tree_of $port] sinks cells
    if {![llength $sinks]} {
      error "clock pins: no block pin on the tree of [$port getName]"
    }
    foreach pin $sinks {
      if {[$pin getNet] eq [$port getNet]} continue
      $pin disconnect
      $pin connect [$port getNet]
      incr moved
    }
  }

  # Remove the buffers that now drive nothing, and the tree builder's dummy loads, inverters whose
  # output drives nothing, until none is left: a dummy load behind two BUFx24 once stayed on the
  # port's net of the clock lane's tx_word_clk, 53 fF, and its slice took its clock 116 ps late
  set dangling 1
  while {$dangling} {
    set dangling 0
    foreach inst [$block getInsts] {
      if {![string match *BUF* [[$inst getMaster] getName]] && ![string match INV* [[$inst getMaster] getName]]} continue
      set output [[$inst findITerm Y] getNet]
      if {$output eq "NULL" || ([llength [$output getITerms]] == 1 && ![llength [$output getBTerms]])} {
        odb::dbInst_destroy $inst
        if {$output ne "NULL"} {
          odb::dbNet_destroy $output
        }
        incr removed
        set dangling 1
      }
    }
  }
  puts "clock pins: $moved block pins moved onto their ports' nets, $removed buffers removed"
  return $moved
}
if {[clock_pins_from_ports]} {
  estimate_parasitics -placement
}

# Core clock from the core's pin to the 18 slices along two chains of buffers
# The tree builder took the slices' pins in two clusters of nine, each driven over 450 um of wire,
# and in the routed top the slices took clk_core up to 3.3 ns after the core's own registers
# (doc/notes/flow-top-core-clock-clusters.md). Its buffers on clk_core go, and each slice gets
# a buffer of its own in the strip above its pin, the buffers chained from the core outward to
# each end, so that each stage drives one slice's pin and the next stage about 50 um away. A slice
# under the core takes its buffer in the nearest rows beside the core.
proc core_clock_chains {} {
  set block [ord::get_db_block]
  set dbu [$block getDefUnits]
  set core_inst [$block findInst core]
  if {$core_inst eq "NULL"} {
    error "core clock chains: no core block"
  }
  set root [[$core_inst findITerm clk_core] getNet]

  # Find every buffer of the tree, from the root down, and the slices' pins at its leaves, then
  # remove the buffers and their nets
  set pins {}
  set buffers {}
  set nets [list $root]
  while {[llength $nets]} {
    set net [lindex $nets 0]
    set nets [lrange $nets 1 end]
    foreach iterm [$net getITerms] {
      if {[$iterm getIoType] ne "INPUT"} continue
      set inst [$iterm getInst]
      set name [[$inst getMaster] getName]
      if {$name eq "lane_slice"} {
        lappend pins $iterm
      } elseif {[string match BUF* $name] || [string match CLKBUF* $name]} {
        lappend buffers $inst
        lappend nets [[$inst findITerm Y] getNet]
      } else {
        error "core clock chains: [$inst getName] on the core clock's tree is not a buffer"
      }
    }
  }
  foreach pin $pins {
    $pin disconnect
  }
  foreach inst $buffers {
    set output [[$inst findITerm Y] getNet]
    odb::dbInst_destroy $inst
    odb::dbNet_destroy $output
  }
  set removed [llength $buffers]
  if {[llength $pins] != 18} {
    error "core clock chains: [llength $pins] slice pins on clk_core, not 18"
  }

  # The core's outline with its row halo, and the strip's first row above the slices
  set box [$core_inst getBBox]
  set halo [expr {round(3.0 * $dbu)}]
  set core_left [expr {[$box xMin] - $halo}]
  set core_right [expr {[$box xMax] + $halo}]
  set centre [expr {([$box xMin] + [$box xMax]) / 2}]
  set row_y [expr {[$box yMin] + round(0.27 * $dbu)}]

  # Each slice's pin with its x, split at the core's middle and ordered from the core outward
  set left {}
  set right {}
  foreach pin $pins {
    set x [[$pin getBBox] xCenter]
    if {$x < $centre} { lappend left [list $x $pin] } else { lappend right [list $x $pin] }
  }
  set left [lsort -integer -decreasing -index 0 $left]
  set right [lsort -integer -increasing -index 0 $right]

  # One root buffer in the band of rows under the core, right below the core's clk_core pin, drives
  # both chains: with the chains' first buffers beside the core, the core's root gate drove the
  # whole 150 um of wire across its bottom edge, with 337 to 421 ps of slew at the slow corner
  set pin_x [[[$core_inst findITerm clk_core] getBBox] xCenter]
  set band_y [expr {[$box yMin] - round(2.27 * $dbu)}]
  set head [odb::dbInst_create $block [[ord::get_db] findMaster BUFx12f_ASAP7_75t_R] core_clock_root]
  set head_net [odb::dbNet_create $block core_clock_root_net]
  $head setLocation $pin_x $band_y
  $head setPlacementStatus PLACED
  [$head findITerm A] connect $root
  [$head findITerm Y] connect $head_net

  set master [[ord::get_db] findMaster BUFx6f_ASAP7_75t_R]
  set made 0
  foreach side {left right} chain [list $left $right] {
    set input $head_net
    foreach entry $chain {
      lassign $entry x pin
      if {$side eq "left"} { set x [expr {min($x, $core_left)}] } else { set x [expr {max($x, $core_right)}] }
      # Name the net apart from its buffer: with one name for both, the parasitics' nodes of the net
      # (name:index) read as pins of the buffer, and the flat timing dropped 1,975 of them
      set buffer [odb::dbInst_create $block $master "core_clock_${side}_$made"]
      set output [odb::dbNet_create $block "core_clock_${side}_net_$made"]
      $buffer setLocation $x $row_y
      $buffer setPlacementStatus PLACED
      [$buffer findITerm A] connect $input
      [$buffer findITerm Y] connect $output
      $pin connect $output
      set input $output
      incr made
    }
  }
  puts "core clock chains: $removed tree buffers removed, a root buffer under the core's pin, $made chain buffers for [llength $left] slices left of the core and [llength $right] right"
}
core_clock_chains
estimate_parasitics -placement

# Stop on any tree buffer left outside clk_core's chains
# Every clock port must now drive its block pins alone, and no cell of the tree builder may be
# left anywhere, because a buffer of a port's tree sat where the top has no row.
proc check_clock_trees {} {
  set block [ord::get_db_block]
  set left {}
  foreach port [clock_ports] {
    lassign [clock_tree_of $port] sinks cells
    foreach inst $cells {
      lappend left [$inst getName]
    }
  }
  foreach inst [$block getInsts] {
    if {[string match clkbuf* [$inst getName]] || [string match clkload* [$inst getName]]} {
      lappend left [$inst getName]
    }
  }
  set left [lsort -unique $left]
  if {[llength $left]} {
    error "clock trees: [llength $left] tree cells left outside clk_core's chains: [lrange $left 0 19]"
  }
  puts "clock trees: [llength [clock_ports]] clock ports drive their block pins alone, and clk_core runs on its chains"
}
check_clock_trees

# Every transmit word, the clock lane's among them, leaves a slice's pin for the lane's port with no
# top cell between them, so the top has nothing there to repair. The slice's abstract view gives
# their clock-to-output arc 340 ps at the slow corner, where the slice's own routed path takes
# about 272 ps, so the top's setup repair spent all its passes on these ports and never reached
# the core. They leave the top's repair only: the slice meets them in its own run, and bench flow
# times them flat with the slices' routed netlists.
# The register port and sideband run from the top's ports straight to the core's pins, with no top
# cell between them either. Their delays at the top count from the core block's clk_apb pin, while
# the core's view puts its clock tree inside the block, so the top's hold repair saw every
# register-port input 100 ps short and padded them with 306 buffers above the core, where the
# strip has no row (DPL-0036, doc/notes/flow-top-register-port-hold.md). The core's own run meets
# these ports against a register of its own tree, and bench flow times them flat the same way.
proc repair_exclusions {} {
  set words [get_ports {tx_word[*]}]
  set slices [get_cells -filter "ref_name == lane_slice" *]
  if {[llength $words] != 8 * [llength $slices]} {
    error "top repair: [llength $words] tx_word ports for [llength $slices] slices"
  }
  set_false_path -to $words
  set register_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*] sb_rx[*]}]
  set register_outputs [get_ports {prdata[*] pready pslverr sb_tx[*]}]
  set_false_path -from $register_inputs
  set_false_path -to $register_outputs
  puts "top repair: [llength $words] tx_word ports of [llength $slices] slices left out, and\
    [expr {[llength $register_inputs] + [llength $register_outputs]}] register-port and sideband ports"
}
source [file join [file dirname [info script]] onto_rows.tcl]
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
