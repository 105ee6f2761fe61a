# one corner a session, so that no clock latency mixes two corners
foreach library $::env(LIBERTY) {
    read_liberty $library
}
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "== check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "== end check_setup"

puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== end electrical"

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $::env(REPORT)
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $::env(REPORT)
report_checks -path_delay max -unconstrained -digits 3 >> $::env(REPORT)

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
