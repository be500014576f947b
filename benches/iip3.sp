vga testbench: two-tone input IP3 at 10 and 11 MHz, code 31

* PARAMETERS
* vincm and iref copy build/vga/sizing.json. cload comes from each row.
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

* INPUT: two differential tones in series, split about VINCM, their amplitude set by the control section
Vcm cm 0 dc {vincm}
Vtone1 diff mid dc 0 sin(0 10m 10meg)
Vtone2 mid 0 dc 0 sin(0 10m 11meg)
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5

* LOAD
Cload outp outn {cload}

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn iref b0 b1 b2 b3 b4 vga

* Two levels 6 dB apart, each one transient from the operating point with 10 ns to settle and
* the 1 us that holds whole cycles of both tones and of the products at 9 and 12 MHz. The post
* script (gemsize.post iip3) reads iip3_0.raw and iip3_1.raw and prints iip3_mvpk.
.control
let stop_s = 10n + 1u
foreach n 0 1
  let amp = 10m * 2 ^ $n
  alter @vtone1[sin] = [ 0 $&amp 10meg ]
  alter @vtone2[sin] = [ 0 $&amp 11meg ]
  tran 0.1n $&stop_s 0 2n
  set file = iip3_{$n}.raw
  write $file v(outp) v(outn) v(inp) v(inn)
end
.endc

.end
