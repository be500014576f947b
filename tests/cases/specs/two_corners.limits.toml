kit = "ihp-sg13g2"

# CORNERS

# The slow corner comes first, so the typical corner is found by its process and not by its place.
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "nominal"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"

# ROWS

[[spec]]
name = "gain"
figure = "ac.gain_max_db"
min = 12
corners = ["ss_hot"]

[[spec]]
name = "current"
figure = "codes.idd_ma"
max = 4.0

[[spec]]
name = "spread"
figure = "ac.gain_max_db"
max = 0.05
samples = 20

[[spec]]
name = "area"
figure = "vga.area_um2"
max = 20000
stretch = true
corners = ["nominal"]
