# Limits for the corner reader: the second corner has no supply
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
temp = 85

[[spec]]
name = "dc_gain"
min = 65
