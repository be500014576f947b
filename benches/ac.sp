vga testbench: differential gain at 10 MHz and -3 dB bandwidth at the full-scale codes 0 and 31

* PARAMETERS
* vincm and iref copy build/vga/sizing.json. cload comes from each row.
* The bits start at code 31, and the control section sets code 0 by alter.
.param vincm=0.85
.param iref=18.6u

* SUPPLY, REFERENCE AND CODE
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Vb0 b0 0 {vdd}
Vb1 b1 0 {vdd}
Vb2 b2 0 {vdd}
Vb3 b3 0 {vdd}
Vb4 b4 0 {vdd}

* INPUT: 1 V differential AC about VINCM
Vinp inp 0 dc {vincm} ac 0.5
Vinn inn 0 dc {vincm} ac 0.5 180

* LOAD
Cload outp outn {cload}

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn iref b0 b1 b2 b3 b4 vga

* The post script (gemsize.post ac) reads both files and prints gain_max_db and bw_ghz
* once each, the lower of the two codes.
.control
ac dec 50 1meg 20g
write ac_code31.raw v(outp) v(outn) v(inp) v(inn)
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
ac dec 50 1meg 20g
write ac_code0.raw v(outp) v(outn) v(inp) v(inn)
.endc

.end
