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

# Sections of the assembled logic's flat timing alone

# Input transition on every word port, as the timer takes it
proc report_word_ports {} {
  puts "== word ports"
  foreach port [get_ports {rx_word[*] rx_word_clk[*] tx_word_clk[*]}] {
    puts [format "%s %.2f %.2f" [get_full_name $port] \
      [get_property $port slew_max_rise] [get_property $port slew_max_fall]]
  }
}

# Maximum slew, capacitance and fanout against the kit's limits and the constraints' own
# The worst pin of each check shows that the check ran; the violators follow with their counts.
# The fanout count is taken from the list, because the timer's own count of fanout violations
# crashed in OpenROAD on the routed core.
proc report_electrical {corner} {
  puts "== electrical $corner"
  report_check_types -max_slew -max_capacitance -max_fanout
  puts "== electrical violators $corner"
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  puts "== electrical counts $corner"
  puts "max_slew [sta::max_slew_violation_count]"
  puts "max_capacitance [sta::max_capacitance_violation_count]"
}

# Each slice's byte toggle into its synchroniser, against its own maximum delay
proc report_toggle_paths {corner} {
  set toggles [get_cells -quiet */word_toggle*]
  set captures [get_cells -quiet */transmit.sync_toggle.meta*]
  if {![llength $toggles] || ![llength $captures]} {
    error "flat timing: no byte toggle or synchroniser in the slices"
  }
  puts "== toggle paths $corner"
  report_checks -path_delay max -from $toggles -to $captures -format end \
    -group_path_count 1000 -endpoint_path_count 1
}

# Registers that reach a pin through logic alone, not through another register
proc registers_before {pin} {
  set found {}
  set seen {}
  set pins [list $pin]
  while {[llength $pins]} {
    set current [lindex $pins 0]
    set pins [lrange $pins 1 end]
    foreach driver [get_pins -quiet -of_objects [get_nets -of_objects $current] -filter "direction == output"] {
      if {[get_property $driver is_hierarchical]} continue
      set cell [get_cells -of_objects $driver]
      set name [get_full_name $cell]
      if {[dict exists $seen $name]} continue
      dict set seen $name 1
      set clocked 0
      foreach input [get_pins -of_objects $cell -filter "direction == input"] {
        if {[get_property $input is_register_clock]} {
          set clocked 1
        }
      }
      if {$clocked} {
        lappend found $cell
      } else {
        lappend pins {*}[get_pins -of_objects $cell -filter "direction == input"]
      }
    }
  }
  return $found
}

# Registers of the core's clock divider
# They are the registers before the root gate and, in turn, every register before their data
# pins, which for a binary counter are its bits.
proc report_core_divider {root} {
  puts "== core divider"
  set divider {}
  set queue [registers_before $root]
  while {[llength $queue]} {
    set cell [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set name [get_full_name $cell]
    if {[lsearch -exact $divider $name] >= 0} continue
    lappend divider $name
    foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
      if {[get_property $pin lib_pin_name] eq "D"} {
        lappend queue {*}[registers_before $pin]
      }
    }
  }
  foreach name $divider {
    puts $name
  }
}

# Register clock pins behind a block pin's clock, through buffers and inverters
proc clock_pins_behind {pin_name} {
  set count 0
  set nets [list [get_nets [string map {[ \\[ ] \\]} $pin_name]]]
  while {[llength $nets]} {
    set net [lindex $nets 0]
    set nets [lrange $nets 1 end]
    foreach pin [get_pins -quiet -of_objects $net -filter "direction == input"] {
      if {[get_property $pin is_hierarchical]} continue
      if {[get_property $pin is_register_clock]} {
        incr count
        continue
      }
      set cell [get_cells -of_objects $pin]
      set library_cell [get_lib_cells -of_objects $cell]
      if {[get_property $library_cell is_buffer] || [get_property $library_cell is_inverter]} {
        foreach output [get_pins -of_objects $cell -filter "direction == output"] {
          # An output with no load gives no net
          foreach net [get_nets -quiet -of_objects $output] {
            if {$net ne "NULL"} {
              lappend nets $net
            }
          }
        }
      }
    }
  }
  return $count
}
