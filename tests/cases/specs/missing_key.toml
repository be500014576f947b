limits = "two_corners.limits.toml"
finger_um = 3.25
