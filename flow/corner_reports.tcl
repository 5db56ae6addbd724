# Final timing at each library corner, each in a session of its own: with both corners loaded, clk_word's
# latency up to its divider would mix the slow and fast libraries
foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_timing_$corner.rpt
  set log $::env(LOG_DIR)/6_timing_$corner.log
  exec env LOGIC_CORNER=$corner $::env(OPENROAD_EXE) -no_init -no_splash -exit -threads 1 \
    $::env(LOGIC_FLOW_DIR)/corner_timing.tcl > $log 2>@1
  if { ![file exists $report] } {
    error "no timing report at the $corner corner; see $log"
  }
}
