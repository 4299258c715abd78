include = "signoff/limits.toml"

[library]
cells = ["sar_sw", "sar_comp"]

[[spec]]
name = "comp_delay_gain"
figure = "comp_delay.delay_gain_ps_per_mv"
stretch = true
unit = "ps/mV"
about = "Extracted comparator: delay gain"
