# Limits for the mismatch tests: corners without one named tt
kind = "analog"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27
