# worst paths at each corner, antennas and open nets of the finished block
set report $::env(REPORTS_DIR)/6_final_checks.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach path_delay {max min} {
    report_checks -path_delay $path_delay -scenes $corner -format full_clock_expanded \
      -digits 4 >> $report
  }
}

utl::redirectFileAppendBegin $report
check_antennas
set routed [design_is_routed -verbose]
utl::redirectFileEnd

set channel [open $report a]
puts $channel "design is routed: $routed"
close $channel
