# One clock inverter a branch: the flow's repair_clock_inverters would clone each inverter next to every flop that
# it clocks, and clock the clones in every enabled period.
set inverters [get_cells -hierarchical *u_ci_*]
if {[llength $inverters] == 0} {
  puts stderr "pre_cts: no branch inverter u_ci_* in the design"
  exit 1
}
set_dont_touch $inverters
