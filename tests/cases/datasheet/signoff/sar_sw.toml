kind = "analog"

[library]
cells = ["sar_sw"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = 0
res = "wcs"

[[spec]]
name = "sw_settling"
figure = "sw_settle.settle_err_lsb"
max = 0.25
unit = "LSB"
about = "Extracted switches, every corner: settling error at the end of S"
