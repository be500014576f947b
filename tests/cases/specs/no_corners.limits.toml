kit = "ihp-sg13g2"

[[spec]]
name = "gain"
figure = "ac.gain_max_db"
min = 12
