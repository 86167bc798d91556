source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_route.odb 5_route.sdc
set_propagated_clock [all_clocks]

# parasitics of the routed nets
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/5_route.spef
read_spef $::env(RESULTS_DIR)/5_route.spef

# slack
foreach corner {slow fast} {
  foreach {check min_max} {setup max hold min} {
    puts [format "%s_slack_%s_ns = %.3f" $check $corner [sta::worst_slack -corner $corner -$min_max]]
  }
}

# clock to output
# From the clock port's edge that launches the path, the tree included, at the slow corner.
# The json report gives times in seconds, as the clock's waveform does.
set clock [get_clocks clk]
foreach port {shot_a shot_b gear} {
  sta::redirect_string_begin
  report_checks -to [get_ports $port] -path_delay max -corner slow -format json
  set json [sta::redirect_string_end]
  if { ![regexp {"source_clock_edge": "(rise|fall)"} $json -> edge]
       || ![regexp {"data_arrival_time": ([-+0-9.e]+)} $json -> arrival] } {
    error "no timed path to $port"
  }
  set launch [lindex [$clock waveform] [expr { $edge eq "rise" ? 0 : 1 }]]
  puts [format "%s_delay_ns = %.3f" $port [expr { ($arrival - $launch) * 1e9 }]]
}

report_checks -path_delay max -corner slow -group_path_count 4 -fields {slew cap fanout}
report_checks -path_delay min -corner fast -group_path_count 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
