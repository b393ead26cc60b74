# Worst slack of the routed design at one corner, with the 5% derate.
set corner $::env(SLACK_CORNER)
set results $::env(SLACK_RESULTS)

foreach library $::env(SLACK_LIBERTY) {
  read_liberty $library
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "setup_slack_$corner [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_$corner [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
