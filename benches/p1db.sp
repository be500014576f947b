vga testbench: output 1 dB compression point with a 10 MHz tone at code 31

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

* INPUT: one differential tone split about VINCM, its amplitude set by the control section
Vcm cm 0 dc {vincm}
Vdiff diff 0 dc 0 sin(0 5m 10meg)
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5

* LOAD
Cload outp outn {cload}

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn iref b0 b1 b2 b3 b4 vga

* Each level is one transient from the operating point, 10 ns to settle and one cycle to measure,
* written to p1db_N.raw. After a 5 mV reference the amplitude doubles from 10 mV until the gain
* estimated here falls 1 dB, and three halvings in dB then narrow that bracket. The post script
* (gemsize.post p1db) takes its own DFT of every level and prints op1db_mvppd. The 2 ns step reads
* op1db 0.13 % under a 0.25 ns step.
.control
let tone_hz = 10e6
let settle_s = 10n
let stop_s = settle_s + 1 / tone_hz
let largest = 0.64
* Every vector that the loop updates is made here, before the first tran, because a vector first
* made by let inside the loop belongs to that level's plot and is gone at the next.
let amp = 5m
let low = 0
let high = 0
let reference = 0
let halvings = 0
let n = 0
while n < 12
  alter @vdiff[sin] = [ 0 $&amp $&tone_hz ]
  tran 0.1n $&stop_s 0 2n
  set file = p1db_{$&n}.raw
  write $file v(outp) v(outn) v(inp) v(inn)
  let window = time ge settle_s
  let phase = 2 * pi * tone_hz * time
  let vout = v(outp) - v(outn)
  let vin = v(inp) - v(inn)
  let out_s = integ(window * vout * sin(phase))
  let out_c = integ(window * vout * cos(phase))
  let in_s = integ(window * vin * sin(phase))
  let in_c = integ(window * vin * cos(phase))
  let last = length(time) - 1
  let gain = sqrt((out_s[last]^2 + out_c[last]^2) / (in_s[last]^2 + in_c[last]^2))
  if n = 0
    let reference = gain
    let low = amp
    let amp = 10m
  else
    if gain > reference * 0.891251
      let low = amp
    else
      let high = amp
    end
    if high = 0
      if amp ge largest
        break
      end
      let amp = 2 * amp
    else
      if halvings = 3
        break
      end
      let halvings = halvings + 1
      let amp = sqrt(low * high)
    end
  end
  let n = n + 1
end
.endc

.end
