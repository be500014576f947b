vga testbench: DC operating point at code 31, with the inner nodes of one unit

* PARAMETERS
* vincm and iref copy build/vga/sizing.json.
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

* INPUT AND LOAD
Vinp inp 0 dc {vincm}
Vinn inn 0 dc {vincm}
Cload outp outn 300f

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn iref b0 b1 b2 b3 b4 vga

.control
op
let vout_v = (v(outp) + v(outn)) / 2
let vsa_v = v(xdut.xc0_u0.sa)
let vsb_v = v(xdut.xc0_u0.sb)
let vt_v = v(xdut.t0)
let vbn_v = v(iref)
let idd_ma = -1000 * i(vdd)
print vout_v vsa_v vsb_v vt_v vbn_v idd_ma
.endc

.end
