set corner $::env(LOGIC_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_1_fill.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report $::env(REPORTS_DIR)/6_timing_$corner.rpt
set handle [open $report w]
puts $handle "corner $corner"
close $handle

# SETUP AND HOLD
# Recovery and removal of the asynchronous resets come with them
foreach {check delay} {setup max hold min} {
  set handle [open $report a]
  puts $handle "\n==== $check $corner"
  close $handle
  report_checks -path_delay $delay -group_path_count 4 -format full_clock_expanded -digits 4 >> $report
}

# ELECTRICAL
set handle [open $report a]
puts $handle "\n==== electrical $corner"
close $handle
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
