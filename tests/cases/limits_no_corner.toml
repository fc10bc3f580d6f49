# Limits for the corner reader: specs and no corner
kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "supply_current"
max = 2.0
unit = "mA"
at = {vdd = 1.2}
