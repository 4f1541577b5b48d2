read_liberty $env(LOGIC_LIB)
read_verilog $env(LOGIC_NETLIST)
link_design trim_sar
read_spef $env(LOGIC_SPEF)
read_sdc $env(LOGIC_SDC)
set_propagated_clock [all_clocks]

# CONSTRAINTS COMPLETE
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# REPORTS
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
puts "corner $env(LOGIC_CORNER)"
puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"

# A path that lost its constraint has no slack, so its figure goes missing.
proc path_slack {args} {
  set paths [find_timing_paths {*}$args -path_delay max]
  if {[llength $paths] == 0} {
    return missing
  }
  return [format %.4f [get_property [lindex $paths 0] slack]]
}
puts "dec_setup_slack_ns [path_slack -from [get_ports dec]]"
puts "trim_setup_slack_ns [path_slack -to [get_ports {trim[*] cal done}]]"

if {[info exists env(LOGIC_SDF)]} {
  write_sdf -divider . -include_typ -digits 4 $env(LOGIC_SDF)
}
