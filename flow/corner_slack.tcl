# worst setup and hold slack at each corner, on the extracted routing; then the same for the clock-gating checks
# alone, the enable pins of the clock-gate cells, each counted
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "corner %s setup %.4f hold %.4f" $corner \
    [worst_slack -corner $corner -max] [worst_slack -corner $corner -min]]
}
set enables {}
foreach cell [get_cells -filter "ref_name == sg13g2_lgcp_1"] {
  lappend enables [get_pins -of_objects $cell -filter "lib_pin_name == GATE"]
}
foreach corner $::env(CORNERS) {
  set line [format "gating %s pins %d" $corner [llength $enables]]
  foreach {check delay} {setup max hold min} {
    set ends {}
    if {[llength $enables] > 0} {
      set ends [find_timing_paths -to $enables -path_delay $delay -corner $corner \
        -group_path_count 1000 -endpoint_path_count 1]
    }
    set worst ""
    foreach end $ends {
      set slack [get_property $end slack]
      if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    if {$worst eq ""} { set worst nan }
    append line [format " %s %s checks %d" $check $worst [llength $ends]]
  }
  puts $report $line
}
close $report
