# The load is cload between OUTP and OUTN, so each half circuit sees twice its value.
kind = "analog"
kit = "ihp-sg13g2"

# CORNERS

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.2
temp = -40
res = "bcs"
cap = "bcs"

# Resistor spread crossed with the MOS extremes, for the stretch rows only
[[corner]]
name = "ss_hot_rlow"
process = "ss"
vdd = 1.2
temp = 125
res = "bcs"
cap = "typ"

[[corner]]
name = "ff_cold_rhigh"
process = "ff"
vdd = 1.2
temp = -40
res = "wcs"
cap = "typ"

# BINDING ROWS

[[spec]]
name = "gain_max"
figure = "ac.gain_max_db"
min = 12
unit = "dB"
about = "differential gain at both full-scale codes (0 and 31), 10 MHz"
at = {cload = "300f"}
corners = ["tt", "ss_hot", "ff_cold"]
reason = "typical and the two extreme corners; the crossed resistor corners have stretch rows"

[[spec]]
name = "bandwidth"
figure = "ac.bw_ghz"
min = 1.0
unit = "GHz"
about = "-3 dB bandwidth at both full-scale codes"
at = {cload = "300f"}
corners = ["tt", "ss_hot", "ff_cold"]
reason = "typical and the two extreme corners; the crossed resistor corners have stretch rows"

[[spec]]
name = "supply_current"
figure = "codes.idd_ma"
max = 2.84
unit = "mA"
about = "current from VDD plus the reference current, at every code"
at = {cload = "300f"}
corners = ["tt", "ss_hot", "ff_cold"]
reason = "typical and the two extreme corners"

[[spec]]
name = "op1db"
figure = "p1db.op1db_mvppd"
min = 300
unit = "mV"
about = "output 1 dB compression point at code 31, peak-to-peak differential, 10 MHz tone"
at = {cload = "300f"}
corners = ["tt", "ss_hot", "ff_cold"]
reason = "typical and the two extreme corners"

[[spec]]
name = "dnl"
figure = "codes.dnl_lsb"
min = -0.5
max = 0.5
unit = "LSB"
about = "gain-step DNL of the amplitude code, every step from code 0 to code 31"
at = {cload = "300f"}
corners = ["tt", "ss_hot", "ff_cold"]
reason = "typical and the two extreme corners; mismatch has its own row"

[[spec]]
name = "dnl_mismatch"
figure = "codes.dnl_lsb"
min = -0.5
max = 0.5
unit = "LSB"
about = "gain-step DNL with device mismatch, every sample"
at = {cload = "300f"}
samples = 20

[[spec]]
name = "noise"
figure = "noise.vn_in_nv"
max = 8
unit = "nV/rtHz"
about = "input-referred noise density at 10 MHz, code 31"
at = {cload = "300f"}
corners = ["tt", "ss_hot", "ff_cold"]
reason = "typical and the two extreme corners"

[[spec]]
name = "pulse_settling"
figure = "pulse.residue_pct"
max = 1.0
unit = "%"
about = "output left from a 1 ns pulse when the next pulse of the c/2R train (R = 40 m) arrives, as a share of the pulse peak"
at = {cload = "300f"}
corners = ["tt", "ss_hot", "ff_cold"]
reason = "typical and the two extreme corners"

# STRETCH ROWS

[[spec]]
name = "gain_spread"
figure = "ac.gain_max_db"
max = 0.05
unit = "dB"
statistic = "sigma"
samples = 40
stretch = true
about = "spread of the full-scale gain over 40 fixed-seed mismatch samples"
at = {cload = "300f"}

[[spec]]
name = "area"
figure = "vga.area_um2"
max = 20000
unit = "um2"
stretch = true
about = "layout area, 0.02 mm2"

[[spec]]
name = "gain_max_rspread"
figure = "ac.gain_max_db"
min = 12
unit = "dB"
stretch = true
about = "full-scale gain with the resistor spread crossed"
at = {cload = "300f"}
corners = ["ss_hot_rlow", "ff_cold_rhigh"]
reason = "crossed corners only"

[[spec]]
name = "bandwidth_rspread"
figure = "ac.bw_ghz"
min = 1.0
unit = "GHz"
stretch = true
about = "bandwidth with the resistor spread crossed"
at = {cload = "300f"}
corners = ["ss_hot_rlow", "ff_cold_rhigh"]
reason = "crossed corners only"

[[spec]]
name = "gain_max_supply"
figure = "ac.gain_max_db"
min = 12
unit = "dB"
stretch = true
about = "full-scale gain at a 5 % supply step either way"
at = {cload = "300f", vdd = [1.14, 1.26]}
corners = ["tt", "ss_hot", "ff_cold"]
reason = "typical and the two extreme corners"

[[spec]]
name = "iip3"
figure = "iip3.iip3_mvpk"
min = 0
unit = "mV"
stretch = true
about = "two-tone input IP3 at code 31, recorded for the datasheet"
at = {cload = "300f"}
corners = ["tt", "ss_hot", "ff_cold"]
reason = "typical and the two extreme corners"
