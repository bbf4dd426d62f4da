# Timing report sections shared by the slice's and the assembled logic's timing sessions
# benches/flow.py reads each section by its "== " heading.

# Units, clocks, derates, unconstrained ports and clocks, and the worst setup and hold slack
proc report_timing_figures {corner} {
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

  # Register clock pins held at a constant, which no clock reaches and which never capture
  puts "== constant clock pins"
  foreach pin [all_registers -clock_pins] {
    set value [sta::pin_sim_logic_value $pin]
    if {$value eq "0" || $value eq "1"} {
      puts "[get_full_name $pin] $value"
    }
  }

  puts "== setup $corner"
  report_checks -path_delay max -format slack_only
  puts "== hold $corner"
  report_checks -path_delay min -format slack_only
}

# Worst path of each group, for the log, and the end of the report
proc report_worst_paths {} {
  puts "== paths"
  report_checks -path_delay max -group_path_count 1 -digits 1
  report_checks -path_delay min -group_path_count 1 -digits 1
  puts "== done"
}
