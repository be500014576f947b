kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"

[[spec]]
name = "gain"
unit = "dB"
min = 12
