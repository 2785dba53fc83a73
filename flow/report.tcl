# One corner a session, so that no clock latency mixes corners. The power
# session reads the typical Liberty at 1.8 V.

foreach liberty $::env(REPORT_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(REPORT_RESULTS)/6_final.odb
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(REPORT_RESULTS)/6_final.spef

set unit_enables [get_ports {dump[*] coarse[*] fine[*]}]

proc worst_arrival { from } {
  set paths [find_timing_paths -path_delay max -from $from -to $::unit_enables]
  if { [llength $paths] != 1 } {
    error "no timed path to the unit enables"
  }
  return [sta::format_time [[lindex $paths 0] data_arrival_time] 3]
}

puts "corner $::env(REPORT_CORNER)"

if { $::env(REPORT_CORNER) == "power" } {
  # Every data net toggles once in ten clocks, and the gated clocks follow
  # their enables. Data outputs get the figure directly, because propagating
  # it through the adders and the divider multiplies it far past any rate the
  # logic can reach.
  set data_outputs {}
  foreach pin [get_pins -hierarchical -filter "direction == output"] {
    if { [get_property $pin clocks] == "" } {
      lappend data_outputs $pin
    }
  }
  set_power_activity -input -activity 0.1
  set_power_activity -pins $data_outputs -activity 0.1
  report_power -digits 6

  set block [ord::get_db_block]
  set core [$block getCoreArea]
  set microns [$block getDbUnitsPerMicron]
  puts [format "core area %.1f um2" [expr {double([$core dx]) * [$core dy] / $microns / $microns}]]
  report_design_area
  check_antennas
} else {
  report_worst_slack -max -digits 3
  report_worst_slack -min -digits 3
  puts "event path delay [worst_arrival [get_ports {q[*] ready ovs}]] ns"
  puts "clocked enable delay [worst_arrival [get_clocks clk]] ns"
  puts "max slew violation count [sta::max_slew_violation_count]"
  puts "max cap violation count [sta::max_capacitance_violation_count]"
  report_checks -path_delay max -format full_clock_expanded -digits 3
  report_checks -path_delay max -from [get_ports {q[*] ready ovs}] -to $unit_enables -format full -digits 3
  report_checks -path_delay min -format full_clock_expanded -digits 3
  report_check_types -max_slew -max_capacitance -violators
}
