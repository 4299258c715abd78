kind = "analog"

[library]
cells = ["sar_cdac"]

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
name = "cdac_dnl"
figure = "dac_bitstep.dnl_lsb"
max = 0.1
unit = "LSB"
about = "Extracted array, every corner: worst DNL of its bit weights"

[[spec]]
name = "cdac_inl"
figure = "dac_bitstep.inl_lsb"
stretch = true
unit = "LSB"
about = "Extracted array, every corner: worst INL of its bit weights"

[[spec]]
name = "cdac_top_parasitic"
figure = "dac_bitstep.c_top_par_pct"
stretch = true
unit = "%"
about = "Extracted array, every corner: its top plate's parasitic in % of the array"
