# lane_slice constraints, in ps and fF

# Periods and allowances shared with the other levels
# The flow copies this file into its results, so the shared file is found beside PHY_SDC.
source [file join [file dirname $::env(PHY_SDC)] clocks.sdc]

# Word clocks, 2 GHz
create_clock -name tx_word_clk -period $word_period [get_ports tx_word_clk]
create_clock -name rx_word_clk -period $word_period [get_ports rx_word_clk]

# Transmit words against the word clock at the logic's edge
# The word interface's windows count from the lane's tx_word_clk port at the logic's edge, and the
# top runs that port straight to the slice's pin above it, a few um of wire with no buffer. The
# transmit words are timed against a virtual clock at the port, which leads the slice's tx_word_clk
# by that wire, a window of 0 to 20 ps that flow/top_post_cts.tcl compares with the top's layout.
# rx_word_clk reaches the slice straight from its port in the same way.
set tree_latency_early 0
set tree_latency_late 20
create_clock -name tx_word_edge -period $word_period
set_clock_latency -source -early [expr {-$tree_latency_late}] [get_clocks tx_word_edge]
set_clock_latency -source -late [expr {-$tree_latency_early}] [get_clocks tx_word_edge]

# Core clock, tx_word_clk divided by four in phy_core
# clk_core rises on a rising edge of tx_word_clk and reaches the slice through the top's own tree,
# so the slice allows it a window of arrival after tx_word_clk at its pins, under one core period.
# flow/top_post_cts.tcl prints every slice that the top's trees put outside it, and bench flow times
# the real arrivals on the assembled logic.
set core_latency_early 0
set core_latency_late 1800
create_clock -name clk_core -period $core_period [get_ports clk_core]

# Put clk_core in the middle of its window and give the crossings the window's half width as
# uncertainty. A source latency with early and late values would also split the core's own
# launch and capture at the slice's core-side ports, which share one core clock.
set core_window [expr {($core_latency_late - $core_latency_early) / 2.0}]
set_clock_latency -source [expr {($core_latency_late + $core_latency_early) / 2.0}] [get_clocks clk_core]

# Built tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Jitter and skew allowance
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]
foreach {launch capture} {clk_core tx_word_clk tx_word_clk clk_core} {
  set_clock_uncertainty -setup [expr {20 + $core_window}] -from [get_clocks $launch] -to [get_clocks $capture]
  set_clock_uncertainty -hold [expr {10 + $core_window}] -from [get_clocks $launch] -to [get_clocks $capture]
}

# On-chip variation, 5 % early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drive and load at every port
# The receive word and its clock take their measured edges from the word interface below, and
# the timer drops an input transition on a port that has a driving cell, so they get none.
# tx_word_clk has no measured edge and keeps the buffer.
set measured_inputs {}
foreach port [get_ports {rx_word[*] rx_word_clk}] {
  lappend measured_inputs [get_full_name $port]
}
set driven_inputs {}
foreach port [all_inputs] {
  if {[lsearch -exact $measured_inputs [get_full_name $port]] < 0} {
    lappend driven_inputs $port
  }
}
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $driven_inputs
set_load 2 [all_outputs]

# Slew limit, as at every level
set_max_transition $slew_limit [current_design]

# Word interface of the lane
# flow/word_interface.sdc holds the measured windows for every lane of phy_logic, counted from the
# word clocks at the logic's edge. Lane 0's lines are applied to the slice's own ports, and the
# file is refused if any other lane differs.

proc apply_word_interface {path} {
  set handle [open $path]
  set text [read $handle]
  close $handle
  set lanes {}
  foreach line [split $text "\n"] {
    set line [string trim $line]
    if {![string match set_* $line]} continue
    if {![regexp {^(set_\w+)\s+(?:(.*?)\s+)?(-?[0-9.]+)\s+\[get_ports \{([^\}]*)\}\]$} $line -> command options value names]} {
      error "word interface: cannot read '$line'"
    }
    regsub {rx_word_clk_[0-9]+} $options rx_word_clk options
    regsub {tx_word_clk} $options tx_word_edge options
    foreach name $names {
      if {![regexp {^(\w+)\[([0-9]+)\]$} $name -> bus index]} {
        error "word interface: unexpected port $name"
      }
      if {$bus eq "rx_word_clk"} {
        set lane $index
        set port rx_word_clk
      } else {
        set lane [expr {$index / 8}]
        set port "$bus\[[expr {$index % 8}]\]"
      }
      dict set lanes $lane [list $command $options $port] $value
    }
  }
  if {![dict exists $lanes 0]} {
    error "word interface: no constraint on lane 0 in $path"
  }
  set reference [dict get $lanes 0]
  dict for {lane figures} $lanes {
    # The clock lane's slice takes no receive word, so its lines need only be among lane 0's
    if {$lane != 17 && [lsort [dict keys $figures]] ne [lsort [dict keys $reference]]} {
      error "word interface: lane $lane is constrained on other ports than lane 0"
    }
    dict for {key value} $figures {
      if {![dict exists $reference $key] || $value != [dict get $reference $key]} {
        error "word interface: lane $lane differs from lane 0 in '$key'"
      }
    }
  }
  dict for {key value} $reference {
    lassign $key command options port
    $command {*}$options $value [get_ports $port]
  }
  return [dict size $reference]
}

if {![info exists ::env(WORD_INTERFACE_SDC)] || ![file exists $::env(WORD_INTERFACE_SDC)]} {
  error "word interface constraints not found: set WORD_INTERFACE_SDC"
}
apply_word_interface $::env(WORD_INTERFACE_SDC)

# Core words into the byte registers
# The bytes load a core word on the tx_word_clk edge after the core clock's toggle, launched with
# the word, has passed a two-flop synchroniser, so the word has at least two word periods from its
# own launch whatever the core clock's latency, and it holds for two more after the load. These
# paths are bounded from the launching register's clock pin, and their hold check is false.
set_max_delay [expr {2 * $word_period}] -ignore_clock_latency -from [get_clocks clk_core] -to [get_clocks tx_word_clk]
set_false_path -hold -from [get_clocks clk_core] -to [get_clocks tx_word_clk]

# Byte toggle into the synchroniser, bounded on its own (flow/clocks.sdc)
# The false hold above holds only while the toggle's path stays under the bound.
set toggle_registers [get_cells -quiet word_toggle*]
set toggle_captures [get_cells -quiet transmit.sync_toggle.meta*]
if {![llength $toggle_registers] || ![llength $toggle_captures]} {
  error "byte toggle: no word_toggle register or synchroniser in the slice"
}
set_max_delay $toggle_bound -ignore_clock_latency -from $toggle_registers -to $toggle_captures

# Core side, registered at both ends on clk_core
# The wire to the core may run 450 um across the strip, so it takes half of the core period and
# the slice the other half.
set lane_ports {}
foreach port [get_ports {tx_word[*] dsk_code[*] rx_en tx_en rx_word[*] rx_word_clk tx_word_clk clk_core}] {
  lappend lane_ports [get_full_name $port]
}
set core_inputs {}
foreach port [all_inputs] {
  if {[lsearch -exact $lane_ports [get_full_name $port]] < 0} {
    lappend core_inputs $port
  }
}
set core_outputs {}
foreach port [all_outputs] {
  if {[lsearch -exact $lane_ports [get_full_name $port]] < 0} {
    lappend core_outputs $port
  }
}
set_input_delay -clock clk_core -max [expr {$core_period / 2}] $core_inputs
set_input_delay -clock clk_core -min [expr {-$input_hold_allowance}] $core_inputs
set_output_delay -clock clk_core -max [expr {$core_period / 2}] $core_outputs
# The top's core clock tree may reach the core's registers later than a slice's pin, because it
# counts the slice's own tree and lets the slices' pins lead. Each slice holds its outputs
# (flow/clocks.sdc) after its own edge, an allowance for that skew rather than a measured figure, so that the delay
# goes in once here and not on every one of the 18 slices' wires at the top. With it, 2 of the
# top's hold endpoints after its clock tree ran from a slice to the core.
set_output_delay -clock clk_core -min [expr {-$hold_allowance}] $core_outputs

# Core resets, asserted at once and released through a synchroniser of the slice
set_false_path -from [get_ports {core_rst_n tx_rst_n}]

# Static lane controls
# dsk_code and the enables change only while the lane is not checked, so their paths into the
# analog blocks are false. The delay is there so that no port is left without one.
set static_outputs [get_ports {dsk_code[*] rx_en tx_en}]
set_output_delay -clock clk_core 0 $static_outputs
set_false_path -to $static_outputs

# Reset synchronisers
# The reset input of every reset_sync stage is released asynchronously by design.
set_false_path -to [get_pins -quiet {*sync_*reset.chain*/RESETN}]

# Transmit reset gate
# tx_gearbox holds its bytes at zero through a gate on its reset, and in reset its byte register
# loads the cleared hold register, so the release changes no byte and the gate's path carries no
# transition.
set_false_path -from [get_cells {sync_tx_reset.chain*}] -to [get_ports {tx_word[*]}]

# Receive crossings into the core
# Every crossing between rx_word_clk and the core's clocks is a Gray pointer or a toggle into a
# two-flop synchroniser, or a word that one qualifies, so it keeps a bound of one word period and
# no hold check.
foreach {launch capture} {rx_word_clk clk_core clk_core rx_word_clk rx_word_clk tx_word_clk tx_word_clk rx_word_clk} {
  set_max_delay $word_period -ignore_clock_latency -from [get_clocks $launch] -to [get_clocks $capture]
  set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
}
