# phy_core constraints, in ps and fF
# They time the core in its own run as a block of the top. bench flow times the assembled logic
# flat with flow/constraint.sdc, where the core's cells sit one level down.

# Periods and allowances shared with the other levels
# The flow copies this file into its results, so the shared file is found beside PHY_SDC.
source [file join [file dirname $::env(PHY_SDC)] clocks.sdc]

# Clock lane's word clocks, 2 GHz
# tx_word_clk is the clock lane's own port, which also reaches the clock lane's slice; the core's
# divider and its gearbox reset synchroniser run on it. rx_word_clk_17 reaches only the core's
# clock-present detector.
create_clock -name tx_word_clk -period $word_period [get_ports tx_word_clk]
create_clock -name rx_word_clk_17 -period $word_period [get_ports clock_rx_word_clk]

# Register port and sideband, 100 MHz
create_clock -name clk_apb -period $apb_period [get_ports clk_apb]

# Core clock, tx_word_clk divided by four
# The generated clock sits on the gate placed after the divider register when the netlist is
# first loaded (flow/core_clock.tcl). Before that gate exists the core clock is left out.
set core_root [get_pins -quiet clk_core_root/Y]
if {[llength $core_root]} {
  create_generated_clock -name clk_core -source [get_ports tx_word_clk] -divide_by $core_division $core_root
}

# Built tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Jitter and skew allowance
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# On-chip variation, 5 % early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drive and load at every port
# The clock lane's receive word clock takes its measured edge from the word interface, as
# rx_word_clk[17] does at the top, and the timer drops an input transition on a port that has a
# driving cell, so it gets none. tx_word_clk has no measured edge and keeps the buffer.
set driven_inputs {}
foreach port [all_inputs] {
  if {[get_full_name $port] ne "clock_rx_word_clk"} {
    lappend driven_inputs $port
  }
}
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $driven_inputs
set_load 2 [all_outputs]
set word_interface [file join [file dirname $::env(PHY_SDC)] word_interface.sdc]
if {[info exists ::env(WORD_INTERFACE_SDC)]} {
  set word_interface $::env(WORD_INTERFACE_SDC)
}
set handle [open $word_interface]
set text [read $handle]
close $handle
if {![regexp {set_input_transition (-?[0-9.]+) \[get_ports \{rx_word_clk\[17\]\}\]} $text -> clock_edge]} {
  error "word interface: no transition of rx_word_clk\[17\] in $word_interface"
}
set_input_transition $clock_edge [get_ports clock_rx_word_clk]

# Slew limit, as at every level
set_max_transition $slew_limit [current_design]

# Register port and sideband, as at the top (flow/constraint.sdc)
set apb_reference {}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set apb_reference [list -reference_pin [lindex [get_pins {link.sync_rx.meta*/CLK}] 0]]
}
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay -clock clk_apb {*}$apb_reference -max [expr 0.4 * $apb_period] $apb_inputs
set_input_delay -clock clk_apb {*}$apb_reference -min 0 $apb_inputs
set_output_delay -clock clk_apb {*}$apb_reference -max [expr 0.4 * $apb_period] $apb_outputs
set_output_delay -clock clk_apb {*}$apb_reference -min 0 $apb_outputs
set_input_delay -clock clk_apb {*}$apb_reference -max [expr 0.5 * $apb_period] [get_ports sb_rx*]
set_input_delay -clock clk_apb {*}$apb_reference -min 0 [get_ports sb_rx*]
set_false_path -hold -from [get_ports sb_rx*]
set_output_delay -clock clk_apb {*}$apb_reference -max [expr 0.5 * $apb_period] [get_ports sb_tx*]
set_output_delay -clock clk_apb {*}$apb_reference -min 0 [get_ports sb_tx*]

# Slice side, registered at both ends on clk_core
# A slice takes half the core period for its side and the wire and the core the other half
# (flow/slice.sdc). The top's wire across the strip, up to 450 um with its buffers, is allowed
# 250 ps of that half, so the core's side of each port is the other 750 ps. The slices take
# clk_core from the top's tree, which starts at the core's port beside the root of the core's own
# tree, so once the trees are built these delays count from the core clock's arrival at a register
# of the core (its reset synchroniser), as the register port's do: a slice's register and the
# core's see the clock about together. Each slice holds its outputs for the hold allowance after
# its own edge (flow/clocks.sdc), which the core's inputs take as their minimum delay. The core's
# outputs carry no such allowance: with the same allowance the core's hold repair stopped at its
# buffer limit after 1,672 buffers (RSZ-0060, doc/notes/flow-core-output-hold.md), so the top's
# repair pads the few wires whose slice sees the clock later than the core, with the blocks'
# views, and bench flow times the real arrivals flat.
set wire_allowance 250
set slice_wire_load 65
set slice_inputs [get_ports {found[*] marker[*] marker_field[*] errors_seen[*] train_failed[*]
  train_active[*] train_hop[*] train_lost[*] marker_seen[*] marker_phase[*] readback[*]}]
set slice_outputs [get_ports {train_op[*] train_argument[*] pick_store[*] fetch_word[*] lane_off[*]
  tx_lane[*] tx_pattern[*] tx_index[*] tx_marker[*] tx_version[*] rx_release search fifo_reset read
  check_lane[*] check_mode[*] check_prbs31 check_clear check_index[*] check_marker[*]
  check_version[*] count_clear count_preset count_sort count_run count_freeze}]
if {[llength [get_clocks -quiet clk_core]]} {
  set core_reference {}
  if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set core_reference [list -reference_pin [lindex [get_pins {sync_core_reset.chain*/CLK}] 0]]
  }
  set_input_delay -clock clk_core {*}$core_reference -max [expr {$core_period / 2 + $wire_allowance}] $slice_inputs
  set_input_delay -clock clk_core {*}$core_reference -min $hold_allowance $slice_inputs
  set_output_delay -clock clk_core {*}$core_reference -max [expr {$core_period / 2 + $wire_allowance}] $slice_outputs
  set_output_delay -clock clk_core {*}$core_reference -min 0 $slice_outputs

  # Size each output toward the slices for the top's wire to its first buffer, 50 to 65 fF in the
  # routed top, because the top's view of the core gives those outputs no transition and its
  # repair cannot see a weak driver (doc/notes/flow-electrical-checks.md)
  set_load $slice_wire_load $slice_outputs
} else {
  # Before the root gate exists, the ports are timed against the word clock, so that none is left
  # without a delay
  set_input_delay -clock tx_word_clk 0 $slice_inputs
  set_output_delay -clock tx_word_clk 0 $slice_outputs
}

# Static lane controls and resets
# zcode and the enables change only while a lane is not checked, and the resets are asserted at
# once and released through synchronisers, so their paths are false.
set static_outputs [get_ports {zcode[*] rx_clk_en lb_en tx_rstb rx_rstb core_rst_n tx_rst_n}]
set_output_delay -clock clk_apb 0 $static_outputs
set_false_path -to $static_outputs
# They run from the core's edge over the clock lane's slice to the lane ports under it, on M6 and
# M7 with no row for a buffer, so each is sized for the same wire as the outputs toward the slices:
# with the ports' 2 fF, an INVx1 gave lb_en 249 ps of slew at its port at the slow corner.
set_load $slice_wire_load $static_outputs
set_input_delay -clock clk_apb 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Reset synchronisers
# The reset input of every reset_sync stage is released asynchronously by design.
set_false_path -to [get_pins -quiet {*sync_*reset.chain*/RESETN}]

# Clock-domain crossings, as at the top (flow/constraint.sdc)
set core_clocks [get_clocks -quiet {tx_word_clk clk_core}]
set apb_clock [get_clocks clk_apb]
proc bound_crossing {bound from to} {
  set_max_delay $bound -ignore_clock_latency -from $from -to $to
  set_false_path -hold -from $from -to $to
}
set lane_clock [get_clocks rx_word_clk_17]
bound_crossing $word_period $lane_clock [concat $core_clocks $apb_clock]
bound_crossing $word_period [concat $core_clocks $apb_clock] $lane_clock
bound_crossing $word_period [get_clocks tx_word_clk] $apb_clock
bound_crossing $word_period $apb_clock [get_clocks tx_word_clk]
if {[llength [get_clocks -quiet clk_core]]} {
  bound_crossing $core_period [get_clocks clk_core] $apb_clock
  bound_crossing $core_period $apb_clock [get_clocks clk_core]
}

# Core words toward the transmit clock, as at the top (flow/constraint.sdc): bounded from the
# launch by two word periods, with no hold check. The core holds no byte toggle of a slice.
if {[llength [get_clocks -quiet clk_core]]} {
  set_max_delay [expr {2 * $word_period}] -ignore_clock_latency -from [get_clocks clk_core] -to [get_clocks tx_word_clk]
  set_false_path -hold -from [get_clocks clk_core] -to [get_clocks tx_word_clk]
}

# Fetched lane words, as at the top (flow/constraint.sdc)
set fetch_registers [get_cells -quiet {regs.data_held* regs.echo_held* regs.fetch_valid*}]
if {![llength $fetch_registers]} {
  error "fetch crossing: no returned word or echo registers in the register block"
}
if {[llength [get_clocks -quiet clk_core]]} {
  set_max_delay $core_period -ignore_clock_latency -from [get_clocks clk_core] -to $fetch_registers
  set_false_path -hold -from [get_clocks clk_core] -to $fetch_registers
}
