# CORNER REPORTS
# The stock final report gives one worst slack over both corners, so each corner is
# reported apart here, once the final parasitics are read.
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set file [open $corner_report a]
    puts $file "\n=========================================================================="
    puts $file "corner $corner $check"
    puts $file "--------------------------------------------------------------------------"
    close $file
    report_checks -corner $corner -path_delay $delay -format full_clock_expanded \
      -fields {slew cap input net fanout} -digits 3 >> $corner_report
  }
}

# STROBE DELAY
# STROBE's earliest and latest arrival after CKL at each corner, kept apart from the corner
# report, whose sections are read as the flow's figures.
set strobe_report $::env(REPORTS_DIR)/6_strobe.rpt
close [open $strobe_report w]

foreach corner $::env(CORNERS) {
  foreach delay {min max} {
    report_checks -corner $corner -path_delay $delay -to [get_ports strobe] \
      -format full_clock_expanded -digits 3 >> $strobe_report
  }
}
