# Routed timing report of lane_slice at one corner
# Run by benches/flow.py in a fresh openroad session for each corner, with FLOW_RESULTS,
# FLOW_CORNER and FLOW_LIBS set. One corner a session, because with two corners loaded the
# latencies of the corners mix.

# Load the corner's Liberty, the routed slice and its parasitics
set corner $::env(FLOW_CORNER)
foreach library $::env(FLOW_LIBS) { read_liberty $library }
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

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

# Worst paths, for the log
puts "== paths"
report_checks -path_delay max -group_path_count 1 -digits 1
report_checks -path_delay min -group_path_count 1 -digits 1
puts "== done"
