# Routed sar_search timed at one corner
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
read_sdc $::env(PRASUBHARMONIC_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report $::env(TIMING_REPORT)
proc mark {report line} {
    set file [open $report a]
    puts $file $line
    close $file
}

file delete -force $report
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4 >> $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4 >> $report

mark $report "== check_setup"
check_setup -verbose >> $report
mark $report "== end check_setup"

mark $report "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
mark $report "max slew violation count [sta::max_slew_violation_count]"
mark $report "max capacitance violation count [sta::max_capacitance_violation_count]"
mark $report "max fanout violation count [sta::max_fanout_violation_count]"
mark $report "== end electrical"

report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
