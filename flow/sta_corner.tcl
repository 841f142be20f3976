# routed adc_control at one corner, with its extracted parasitics
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Set again here, so that the figures carry the derate whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

read_spef $::env(SPEF)

set report [open $::env(REPORT) w]
puts $report "corner $::env(CORNER)"
puts $report "setup_slack_ns [sta::worst_slack -max]"
puts $report "hold_slack_ns [sta::worst_slack -min]"
close $report

report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
