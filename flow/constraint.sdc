# phy_logic constraints, in ps and fF
# They time the top with the slices' and the core's abstract views in the flow, and the assembled
# logic flat in bench flow, where the slices' and the core's own cells sit one level down.

# Periods and allowances shared with the other levels
# The flow copies this file into its results, so the shared file is found beside PHY_SDC.
source [file join [file dirname $::env(PHY_SDC)] clocks.sdc]

# Word clocks, 2 GHz
# tx_word_clk is one clock, ck2, which each lane's port takes from its own tap of the transmit
# clock wire beside its ser8, so the clock has a source at every lane and no tree of the logic
# spans the lanes. Each port runs straight to its slice's pin above it. Port 18, a tap beside the
# clock lane's, runs up to the core alone.
create_clock -name tx_word_clk -period $word_period [get_ports {tx_word_clk[*]}]
for {set lane 0} {$lane < 18} {incr lane} {
  create_clock -name rx_word_clk_$lane -period $word_period [get_ports "rx_word_clk\[$lane\]"]
}

# Register port and sideband, 100 MHz
# clk_apb comes from the SoC's slow peripheral clock and never from ck8, so a dead lane clock
# still ends every register access.
create_clock -name clk_apb -period $apb_period [get_ports clk_apb]

# Core clock, the core's own tap of tx_word_clk divided by four in phy_core
# The core's run puts the generated clock on the gate placed after its divider register, which
# drives the core's registers and its port clk_core (flow/core_clock.tcl). The flat timing finds
# that gate inside the core; the top's own run sees the core as a block and puts the generated
# clock on the block's pin clk_core.
set core_root [get_pins -quiet core/clk_core_root/Y]
set core_flat [llength $core_root]
if {!$core_flat} {
  set core_root [get_pins core/clk_core]
}
create_generated_clock -name clk_core -source [get_ports {tx_word_clk[18]}] -divide_by $core_division $core_root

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
# The receive words and their clocks take their measured edges from the word interface below,
# and the timer drops an input transition on a port that has a driving cell, so they get none.
# tx_word_clk has no measured edge and keeps the buffer.
set measured_inputs {}
foreach port [get_ports {rx_word[*] rx_word_clk[*]}] {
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

# Slew limit, so that the top's repair buffers the long wires between the blocks
# The blocks' views carry no limit on their pins, and the first top with the core as a block left
# a slice's 400 um read-back wire to the core on its slice's output buffer, 679 ps at the slow
# corner (doc/notes/flow-top-block-wires.md). The flat timing applies it to every pin of the
# assembled logic, so the slice and the core repair to the same limit (flow/clocks.sdc).
set_max_transition $slew_limit [current_design]

# Register port, launched and captured by the bus on clk_apb
# The bus registers sit on the same clk_apb tree as the block's own, so once the tree is built the
# port delays count from the clock's arrival at a register of the block (the first sideband
# synchroniser), not from the clock port.
set apb_reference {}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  if {$core_flat} {
    set apb_reference [list -reference_pin [lindex [get_pins {core/link.sync_rx.meta*/CLK}] 0]]
  } else {
    set apb_reference [list -reference_pin [get_pins core/clk_apb]]
  }
}
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay -clock clk_apb {*}$apb_reference -max [expr 0.4 * $apb_period] $apb_inputs
set_input_delay -clock clk_apb {*}$apb_reference -min 0 $apb_inputs
set_output_delay -clock clk_apb {*}$apb_reference -max [expr 0.4 * $apb_period] $apb_outputs
set_output_delay -clock clk_apb {*}$apb_reference -min 0 $apb_outputs

# Sideband, clocked by the other die's clk_apb
# sb_rx is asynchronous and lands on a two-flop synchroniser, so its delay only bounds the wire
# and its hold check is false; sb_tx leaves a register, and the far die samples it through its
# own synchroniser.
set_input_delay -clock clk_apb {*}$apb_reference -max [expr 0.5 * $apb_period] [get_ports sb_rx*]
set_input_delay -clock clk_apb {*}$apb_reference -min 0 [get_ports sb_rx*]
set_false_path -hold -from [get_ports sb_rx*]
set_output_delay -clock clk_apb {*}$apb_reference -max [expr 0.5 * $apb_period] [get_ports sb_tx*]
set_output_delay -clock clk_apb {*}$apb_reference -min 0 [get_ports sb_tx*]

# Word interface of the lanes, from the lanes' measured windows
if {![info exists ::env(WORD_INTERFACE_SDC)] || ![file exists $::env(WORD_INTERFACE_SDC)]} {
  error "word interface constraints not found: set WORD_INTERFACE_SDC"
}
source $::env(WORD_INTERFACE_SDC)

# Static lane controls
# dsk_code, zcode and the enables change only while a lane is not checked, so their paths into
# the analog blocks are false. The delay is there so that no port is left without one.
set static_outputs [get_ports {dsk_code[*] zcode[*] tx_en[*] rx_en[*] rx_clk_en lb_en}]
set_output_delay -clock clk_apb 0 $static_outputs
set_false_path -to $static_outputs

# Asynchronous resets
# rst_n is asserted at once and released through reset_sync on clk_apb; tx_rstb and rx_rstb
# are released inside txclk and the lanes on a clock edge of their own.
set reset_outputs [get_ports {tx_rstb rx_rstb}]
set_input_delay -clock clk_apb 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
set_output_delay -clock clk_apb 0 $reset_outputs
set_false_path -to $reset_outputs

# Reset synchronisers
# The reset input of every reset_sync stage is released asynchronously by design, and the chain
# takes up the release, so these pins carry no recovery or removal check. The second pattern
# finds the slices' and the core's own synchronisers in the flat timing.
set_false_path -to [get_pins -quiet {*sync_*reset.chain*/RESETN */*sync_*reset.chain*/RESETN}]

# Transmit reset gates
# Every slice's tx_gearbox holds its bytes at zero through a gate on its reset, and in reset its
# byte register loads the cleared hold register, so the release changes no byte and the gate's path
# carries no transition. The slices' synchronisers are found only in the flat timing.
set_false_path -from [get_cells -quiet {*/sync_tx_reset.chain*}] -to [get_ports {tx_word[*]}]

# Clock-domain crossings
# Every crossing is a Gray pointer, a toggle or a reset into a two-flop synchroniser, or a word
# that a synchronised toggle or pointer qualifies. Each keeps a bound of the faster clock's
# period on its data path, and its hold check is false. Periods come from the variables above,
# because a generated clock has no period until the timer first updates. The crossings are those
# that the logic has: each receive lane's word clock with the core and register clocks, and the
# transmit and core clocks with the register clock. No logic joins two receive lanes' word
# clocks, so those pairs carry no exception, and a path between them would be timed as one clock.
# One exception for each launch clock and direction keeps the timer's list short.
set core_clocks [get_clocks -quiet {tx_word_clk clk_core}]
set apb_clock [get_clocks clk_apb]
proc bound_crossing {bound from to} {
  set_max_delay $bound -ignore_clock_latency -from $from -to $to
  set_false_path -hold -from $from -to $to
}
for {set lane 0} {$lane < 18} {incr lane} {
  set lane_clock [get_clocks rx_word_clk_$lane]
  bound_crossing $word_period $lane_clock [concat $core_clocks $apb_clock]
  bound_crossing $word_period [concat $core_clocks $apb_clock] $lane_clock
}
bound_crossing $word_period [get_clocks tx_word_clk] $apb_clock
bound_crossing $word_period $apb_clock [get_clocks tx_word_clk]
bound_crossing $core_period [get_clocks clk_core] $apb_clock
bound_crossing $core_period $apb_clock [get_clocks clk_core]

# Fetched lane words
# The core loads the fetched word and its echo a core clock before it flips the fetch's done
# toggle, and the register block takes them only after that toggle has passed a two-flop
# synchroniser on clk_apb. The word changes with every fetch, so the crossing keeps a bound, not a
# false path: one core period, well inside the two clk_apb edges of the synchroniser. The registers
# are inside the core, so only the flat timing sees them here; the core's own run bounds them the
# same way (flow/core.sdc).
if {$core_flat} {
  set fetch_registers [get_cells -quiet {core/regs.data_held* core/regs.echo_held* core/regs.fetch_valid*}]
  if {![llength $fetch_registers]} {
    error "fetch crossing: no returned word or echo registers in the register block"
  }
  set_max_delay $core_period -ignore_clock_latency -from [get_clocks clk_core] -to $fetch_registers
  set_false_path -hold -from [get_clocks clk_core] -to $fetch_registers
}

# Core words into the byte registers
# Each slice, the clock lane's among them, loads a core word on the tx_word_clk edge after its own
# core clock toggle, launched with the word, has passed a two-flop synchroniser, so the word has at
# least two word periods from its own launch whatever the core clock's latency at that slice, and
# it holds for two more after the load. These paths are bounded from the launching register's clock pin,
# and their hold check is false.
set_max_delay [expr {2 * $word_period}] -ignore_clock_latency -from [get_clocks clk_core] -to [get_clocks tx_word_clk]
set_false_path -hold -from [get_clocks clk_core] -to [get_clocks tx_word_clk]

# Byte toggle of every slice into its synchroniser, bounded on its own (flow/clocks.sdc)
# The false hold above holds only while the toggle's path stays under the bound. The registers
# are inside the slices, so only the flat timing sees them; the slice's own run bounds them the
# same way (flow/slice.sdc).
if {$core_flat} {
  set toggle_registers [get_cells -quiet */word_toggle*]
  set toggle_captures [get_cells -quiet */transmit.sync_toggle.meta*]
  if {![llength $toggle_registers] || ![llength $toggle_captures]} {
    error "byte toggle: no word_toggle register or synchroniser in the slices"
  }
  set_max_delay $toggle_bound -ignore_clock_latency -from $toggle_registers -to $toggle_captures
}
