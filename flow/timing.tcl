# Timing of the routed pointer

# routed block at the slow and fast corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# worst slack over every path group, in ns
proc worst {corner delay} {
  set slack ""
  foreach path [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1000 -endpoint_path_count 1] {
    set path_slack [$path slack]
    if {$slack == "" || $path_slack < $slack} {
      set slack $path_slack
    }
  }
  if {$slack == ""} {
    error "no $delay path at the $corner corner"
  }
  return [format %.4f [expr {$slack * 1e9}]]
}

# report the worst paths
check_setup -verbose
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# slack with the derate of the constraints
foreach corner {slow fast} {
  puts "timing: setup $corner derated [worst $corner max]"
  puts "timing: hold $corner derated [worst $corner min]"
}
puts "timing: derate_pct $derate_pct"

# clock to sel at the slow corner, against the co-simulation's 1 ns
set arrival 0.0
foreach path [find_timing_paths -path_delay max -corner slow -to [get_ports {sel[*]}] -group_path_count 10 \
                -endpoint_path_count 1] {
  set arrival [expr {max($arrival, [$path data_arrival_time])}]
}
puts "timing: clock_to_sel slow derated [format %.4f [expr {$arrival * 1e9}]]"

# Remove the derate and time again, so the report shows that the derate was applied.
unset_timing_derate
foreach corner {slow fast} {
  puts "timing: setup $corner plain [worst $corner max]"
  puts "timing: hold $corner plain [worst $corner min]"
}
