limits = "two_corners.limits.toml"
finger_um = 3.25
table_fingers = 2

[interface]
vincm_v = 0.9
iref_ua = [10, 65]

[lengths]
pair_um = [0.13, 0.15]
tail_um = [2.0, 2.5]
switch_um = [0.13]
inverter_um = [0.13]

[margins]
current_reserve = 0.03
gain_db = 0.3
spread_reserve = 0.25
mirror_area_share = 0.4
pair_vds_v = 0.05
tail_vds_v = 0.05
switch_drop_v = 0.03
bandwidth_shortfall = 0.1
wiring_ff = 50
coupling_ff = 0
