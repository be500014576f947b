vga_unit testbench: signed gain at 10 MHz with the bit high over the bit low

* PARAMETERS
* mt_w, mt_l, mt_ng, iunit and vincm copy MT, the tt unit current and VINCM of
* build/vga/sizing.json, and gemsize.netlist.bench_mismatch fails when they differ,
* because MREF must mirror MT 1:1.
* Each load drops 0.5 V at half the unit current, near the load drop of the block's
* headroom budget, so the pair sees the block's drain bias.
.param mt_w=91u
.param mt_l=2u
.param mt_ng=28
.param iunit=126.19u
.param rload={1/iunit}
.param vincm=0.85
.param bit=1

* SUPPLY AND TAIL BIAS
Vdd vdd 0 {vdd}
Iref vdd vbn {iunit}
XMREF vbn vbn 0 0 sg13_lv_nmos w={mt_w} l={mt_l} ng={mt_ng}

* CODE BIT
Vb b 0 {bit*vdd}
Vbn bn 0 {(1-bit)*vdd}

* INPUT
Vinp inp 0 dc {vincm} ac 0.5
Vinn inn 0 dc {vincm} ac 0.5 180

* LOAD
Rloadp vdd outp {rload}
Rloadn vdd outn {rload}

* DEVICE UNDER TEST
xdut outp outn inp inn b bn vbn 0 vga_unit

.control
op
let vout_cm = (v(outp) + v(outn)) / 2
let itail_ua = 1e6 * (2 * v(vdd) - v(outp) - v(outn)) / @rloadp[resistance]
let vbn_dc = v(vbn)
print vout_cm itail_ua vbn_dc
ac lin 1 10meg 10meg
let gain_high = real((v(outp) - v(outn)) / (v(inp) - v(inn)))
print gain_high

alterparam bit=0
reset
ac lin 1 10meg 10meg
let gain_low = real((v(outp) - v(outn)) / (v(inp) - v(inn)))
print gain_low

let gain_ratio = ac1.gain_high / gain_low
print gain_ratio
.endc

.end
