include = "signoff/limits.toml"

[library]
cells = ["sar_sw", "sar_cdac", "sar_comp"]

[[spec]]
name = "comp_delay_gain"
figure = "comp_delay.delay_gain_ps_per_mv"
stretch = true
unit = "ps/mV"
about = "Extracted comparator: delay gain"

[[spec]]
name = "restart_code"
figure = "convert.restart_err_lsb"
max = 3
unit = "LSB"
about = "Transistors: the first code after CLK is held low in R"

[[spec]]
name = "sample_droop"
figure = "sample.droop_lsb"
max = 0.25
unit = "LSB"
about = "Schematic switches: hold droop over B9..B0"
