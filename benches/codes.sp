vga testbench: supply current and signed gain at 10 MHz at every code

* PARAMETERS
* vincm and iref copy build/vga/sizing.json. cload comes from each row.
* The bits start at code 0, and the control section steps them through every code.
.param vincm=0.85
.param iref=18.6u

* SUPPLY, REFERENCE AND CODE
* IREF is drawn from the VDD source, so the current of Vdd is VDD plus IREF.
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0

* INPUT: 1 V differential AC about VINCM
Vinp inp 0 dc {vincm} ac 0.5
Vinn inn 0 dc {vincm} ac 0.5 180

* LOAD
Cload outp outn {cload}

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn iref b0 b1 b2 b3 b4 vga

* One line of codes.txt per code: code, supply current in mA, and the real and imaginary
* parts of the differential gain at 10 MHz. The post script (gemsize.post codes) prints
* dnl_lsb for each of the 31 steps and idd_ma for each code.
.control
* The bits are set by alter between runs, which keeps the circuit and its mismatch sample.
let vsup = @vdd[dc]
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit3 = floor($code / 8) - 2 * floor($code / 16)
  let bit4 = floor($code / 16) - 2 * floor($code / 32)
  alter vb0 dc = bit0 * vsup
  alter vb1 dc = bit1 * vsup
  alter vb2 dc = bit2 * vsup
  alter vb3 dc = bit3 * vsup
  alter vb4 dc = bit4 * vsup
  op
  let idd_ma = -1000 * i(vdd)
  set idd_ma = "$&idd_ma"
  ac lin 1 10meg 10meg
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let gain_re = real(gain)
  let gain_im = imag(gain)
  echo "$code $idd_ma $&gain_re $&gain_im" >> codes.txt
end
.endc

.end
