kind = "models"
kit = "ihp-sg13g2"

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
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "dc_codes"
figure = "convert.dc_err_lsb"
max = 3
unit = "LSB"
about = "Transistors, every corner: DC codes | endpoint fit"

[[spec]]
name = "power"
figure = "convert.power_uw"
max = 4
unit = "uW"
corners = ["tt"]
about = "Transistors, typical: power"

[[spec]]
name = "model_sndr"
figure = "model.sndr_db"
min = 56
unit = "dB"
about = "Model, every corner: SNDR estimate"

[[spec]]
name = "comp_delay"
figure = "comp_decide.t_valid_ns"
max = 150
unit = "ns"
about = "Extracted comparator, every corner: output valid after the clock edge"
