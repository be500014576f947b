# Sizing against the small tables of tests/cases/tables, with a search short enough for the tests.
# The small grid steps VDS by 0.3 V, which puts the bandwidth about 10 % under the full tables, so
# this spec lets the bandwidth row fall further short than specs/vga.toml does.
limits = "../../../signoff/vga.limits.toml"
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
