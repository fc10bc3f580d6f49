# Limits for the corner reader: line 9 is neither key = value nor a table
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
cap: "wcs"
