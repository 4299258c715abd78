kind = "analog"

[library]
cells = ["sar_comp"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "comp_decision"
figure = "comp_decide.correct"
min = 1
about = "Extracted comparator: decision"
