# The small spec with a supply-current limit of 2.84 mA, the lowest at which the sizer still
# finds a design on the small tables. The limit was found by bisection in steps of 0.001 mA,
# running
#   gemsize size SPEC --tables tests/cases/tables --out OUT
# on a copy of this spec and of its limits file at every step. It must be found again whenever
# the sizer or the small tables change. At 2.839 mA no candidate is admissible: six fall more
# than the allowed 30 % under the bandwidth row at tt and three at ss_hot, and three leave the
# VSB axis of the NMOS table at ff_cold.
limits = "current_just_enough.limits.toml"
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
