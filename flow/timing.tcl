read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(HILGEM_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef parasitics.spef
read_spef parasitics.spef

# report
set report $::env(TIMING_REPORT)
check_setup -verbose > $report
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 4 >> $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 4 >> $report
report_check_types -min_pulse_width -verbose -digits 4 >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
