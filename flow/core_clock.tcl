# Core clock root
# Place a named buffer on the divided clock right after its divider, so that the generated clock
# clk_core has a pin of its own that neither the resizer nor the tree builder moves.
set core_sinks [get_pins -quiet sync_core_reset.*/CLK]
if {![llength $core_sinks]} {
  error "core clock: no clock pin of sync_core_reset in the netlist"
}
set core_net [get_nets -of_objects [lindex $core_sinks 0]]
set core_root [insert_buffer -net [get_full_name $core_net] -buffer_cell BUFx4_ASAP7_75t_R \
    -buffer_name clk_core_root]
set_dont_touch $core_root
puts "core clock: [get_full_name $core_root] drives [get_full_name $core_net]"

# Read the constraints again, now with clk_core
source $::env(PHY_SDC)
