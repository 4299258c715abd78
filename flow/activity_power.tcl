# Power of the routed controller at one Liberty corner, with the switching activity of a gate-level VCD.
# Environment: RESULTS (the flow's results), LIBERTY, VCD, SCOPE (the design's instance in the VCD),
# REPORT (the report written); INSTANCES, when set, names a second report of every instance's power;
# CLOCK_STOPPED, when set, reads a VCD whose clock is stopped.
foreach name {RESULTS LIBERTY VCD SCOPE REPORT} {
  if {![info exists ::env($name)]} {
    puts stderr "activity_power: $name is not set"
    exit 1
  }
}

read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
# OpenSTA gives every pin of a clock network its SDC clock's rate whatever the VCD holds, so a stopped clock is
# read without the constraints. read_vcd needs a clock defined: a virtual one, on no pin, stands in.
if {[info exists ::env(CLOCK_STOPPED)]} {
  create_clock -name stopped -period 1000
} else {
  read_sdc $::env(RESULTS)/6_final.sdc
}
read_spef $::env(RESULTS)/6_final.spef
read_vcd -scope $::env(SCOPE) $::env(VCD)

sta::redirect_file_begin $::env(REPORT)
puts "report_activity_annotation"
report_activity_annotation
puts "report_power"
report_power -digits 6
puts "report_net clk"
report_net -digits 6 clk
sta::redirect_file_end

if {[info exists ::env(INSTANCES)]} {
  report_power -instances [get_cells *] -digits 6 > $::env(INSTANCES)
}
