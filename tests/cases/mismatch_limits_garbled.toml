# Limits for the mismatch tests: the tt corner has a line that is not key = value
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd 1.2
temp = 27
