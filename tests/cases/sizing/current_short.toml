# The small spec with a supply-current limit of 2.812 mA, 1 % under the 2.84 mA of
# current_just_enough.toml (found there by bisection), so the sizer must find no design.
# It must be found again with that limit whenever the sizer or the small tables change.
limits = "current_short.limits.toml"
finger_um = 3.25
table_fingers = 2

[interface]
vincm_v = 0.85
iref_ua = [10, 65]

[lengths]
pair_um = [0.13]
tail_um = [0.5, 2.0]
switch_um = [0.13]
inverter_um = [0.13]

[margins]
current_reserve = 0.03
gain_db = 0.2
spread_reserve = 0.25
mirror_area_share = 0.4
pair_vds_v = 0.0
tail_vds_v = 0.05
switch_drop_v = 0.03
bandwidth_shortfall = 0.30
wiring_ff = 50
coupling_ff = 0
