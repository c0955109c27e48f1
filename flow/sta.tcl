set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "max_fanout_violations [sta::max_fanout_violation_count]"
puts "antenna_violations [check_antennas]"
