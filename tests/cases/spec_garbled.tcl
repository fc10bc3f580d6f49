# A specification cut off inside a braced value
order 2
topology {crff
bits 4
