# Limits for the corner reader: two corners share a name
kind = "analog"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = -40
