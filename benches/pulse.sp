vga testbench: output left from one radar pulse when the next arrives, code 31

* PARAMETERS
* vincm and iref copy build/vga/sizing.json. cload comes from each row.
* The repetition period is 2R/c for an unambiguous range of 40 m ("A 22-29-GHz UWB Pulse-Radar
* Receiver Front-End in 0.18-um CMOS", section II, equation 1), and the 50 ps edges are those of
* its section II. The 50 mV differential pulse stays well inside the linear range.
.param vincm=0.85
.param iref=18.6u
.param light_mps=299792458
.param range_m=40
.param period_s={2 * range_m / light_mps}
.param width_s=1n
.param edge_s=50p
.param start_s=10n
.param vpulse=50m

* SUPPLY, REFERENCE AND CODE
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Vb0 b0 0 {vdd}
Vb1 b1 0 {vdd}
Vb2 b2 0 {vdd}
Vb3 b3 0 {vdd}
Vb4 b4 0 {vdd}

* INPUT: a differential pulse train split about VINCM, 1 ns wide at half height
Vcm cm 0 dc {vincm}
Vdiff diff 0 dc 0 pulse(0 {vpulse} {start_s} {edge_s} {edge_s} {width_s - edge_s} {period_s})
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5

* LOAD
Cload outp outn {cload}

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn iref b0 b1 b2 b3 b4 vga

* The run ends 1 ns after the third pulse arrives, so two pulses are followed by a next one. The
* post script (gemsize.post pulse) reads pulse.raw and prints residue_pct for each.
.tran 10p {start_s + 2 * period_s + 1n} 0 2n

.control
run
write pulse.raw v(outp) v(outn) v(inp) v(inn)
.endc

.end
