limits = "two_corners.limits.toml"
finger_um = 3.25
table_fingers = 2

[margins]
gain = 12.3
