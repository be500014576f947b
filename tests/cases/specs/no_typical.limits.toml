kit = "ihp-sg13g2"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 125
res = "wcs"
cap = "wcs"

[[spec]]
name = "spread"
figure = "ac.gain_max_db"
max = 0.05
samples = 20
