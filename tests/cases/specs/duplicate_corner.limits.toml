kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"

[[corner]]
name = "tt"
process = "ss"
vdd = 1.2
temp = 125
res = "wcs"
cap = "wcs"
