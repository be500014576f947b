limits = "../../../signoff/vga.limits.toml"
finger_um = 3.25
table_fingers = 2

[drops]
mirror_mv = 1.0
source_lead_ohm = 2.5
vss_mv = 5.0
tail_mv = 5.0
vdd_mv = 5.0
output_mv = 10.0
