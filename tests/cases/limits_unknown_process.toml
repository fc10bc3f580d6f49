# Limits for the corner reader: a process that cornerMOSlv does not have
kind = "analog"

[[corner]]
name = "tt"
process = "nokit"
vdd = 1.2
temp = 27
