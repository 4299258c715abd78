# worst setup and hold slack at each corner, on the extracted routing
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "corner %s setup %.4f hold %.4f" $corner \
    [worst_slack -corner $corner -max] [worst_slack -corner $corner -min]]
}
close $report
