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
figure = "ac.gain_max_db"
min = 12
corners = ["tt", "sf_hot"]
