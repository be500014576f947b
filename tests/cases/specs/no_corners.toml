limits = "no_corners.limits.toml"
finger_um = 3.25
table_fingers = 2
