current_design sar_ctrl

set clk_period 416.667
create_clock -name CLK -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# cmp is valid 150 ns after ckc rises and is captured at the falling edge. ckc rises with CLK
# behind the clock gate, so the budget counts from ckc's own arrival.
set_input_delay -clock CLK -reference_pin [get_ports ckc] -max 150 [get_ports cmp]
set_input_delay -clock CLK -reference_pin [get_ports ckc] -min 0 [get_ports cmp]

# test and rst_n are asynchronous and pass two-flop synchronisers. The tester changes them at most
# a quarter period after CLK rises; the budget keeps their wiring short.
set_input_delay -clock CLK -max [expr {$clk_period / 4}] [get_ports {test rst_n}]
set_input_delay -clock CLK -min 0 [get_ports {test rst_n}]

# Outputs change on the falling edge and must have settled 20 ns after it, leaving the DAC the
# rest of the low half.
set outputs [get_ports {rst smp up[*] dn[*] dout[*] eoc tout}]
set_output_delay -clock CLK -clock_fall -max [expr {$clk_period - 20}] $outputs
set_output_delay -clock CLK -clock_fall -min 0 $outputs
