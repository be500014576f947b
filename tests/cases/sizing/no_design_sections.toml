# A spec that names its limits and fingers but none of the sections the sizer reads
limits = "../../../signoff/vga.limits.toml"
finger_um = 3.25
table_fingers = 2
