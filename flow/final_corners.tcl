# POST_FINAL_REPORT_TCL of rx_ctrl's flow (flow/config.mk): runs at the end of ORFS's final report step,
# on the routed layout with the parasitics that step extracted (OpenRCX, the platform's rules) and the
# SDC the flow carried to the end (6_1_fill.sdc, written out as 6_final.sdc).
# For each corner of CORNERS on its own it writes the worst setup (max) and hold (min) path, in
# OpenSTA's report_checks format, to REPORTS_DIR/6_corner_slack.rpt; flow/flow.py reads the slacks
# there. A section header line "corner NAME path_delay max|min" precedes each report.
set rpt $::env(REPORTS_DIR)/6_corner_slack.rpt
set out [open $rpt w]
puts $out "# worst path of each corner and check, from the final report step of the flow"
close $out
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set out [open $rpt a]
    puts $out "corner $corner path_delay $delay"
    close $out
    report_checks -corner $corner -path_delay $delay -group_path_count 1 -digits 4 \
      -format full_clock_expanded >> $rpt
  }
}
set out [open $rpt a]
puts $out "rst_n bound"
close $out
report_checks -from [get_ports rst_n] -path_delay max -digits 4 -format full_clock_expanded >> $rpt
