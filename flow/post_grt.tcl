# Slew and capacitance repair on the global routes

# Repair against the global router's parasitics, then route the changed nets again
# The repair after placement sizes from a wire estimate that fell short of the routed wires: the
# top's wires between the blocks detour around the blocks' pins, and the routed top left wire
# buffers with up to 1,038 ps of slew at the slow corner against its 120 ps limit. The flow's own
# repair after global routing is skipped because it also repairs setup and hold, which the repair
# after the clock tree has done, so only the slew, capacitance and fanout repair runs here. The
# guides are written again, because the step wrote them before this hook.
estimate_parasitics -global_routing
puts "repair on the global routes: [sta::max_slew_violation_count] slew and\
  [sta::max_capacitance_violation_count] capacitance violations before"
global_route -start_incremental
repair_design_helper
detailed_placement
global_route -end_incremental -congestion_report_file $::env(REPORTS_DIR)/congestion_post_repair_design.rpt
estimate_parasitics -global_routing
puts "repair on the global routes: [sta::max_slew_violation_count] slew and\
  [sta::max_capacitance_violation_count] capacitance violations after"
write_guides $::env(RESULTS_DIR)/route.guide
