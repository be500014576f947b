vga testbench: input-referred noise density at 10 MHz, code 31

* PARAMETERS
* vincm and iref copy build/vga/sizing.json. cload comes from each row.
.param vincm=0.85
.param iref=18.6u

* SUPPLY, REFERENCE AND CODE
* IREF is drawn from the VDD source, so the current of Vdd is VDD plus IREF.
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Vb0 b0 0 {vdd}
Vb1 b1 0 {vdd}
Vb2 b2 0 {vdd}
Vb3 b3 0 {vdd}
Vb4 b4 0 {vdd}

* INPUT: one differential source split about VINCM by noiseless controlled sources, so that
* .noise refers the output noise to the differential input
Vcm cm 0 dc {vincm}
Vdiff diff 0 dc 0 ac 1
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5

* LOAD
Cload outp outn {cload}

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn iref b0 b1 b2 b3 b4 vga

* noise_op.txt holds the supply current at code 31, and noise.raw the output and input-referred
* densities. The post script (gemsize.post noise) prints vn_in_nv at 10 MHz and idd_ma.
.control
op
let idd_ma = -1000 * i(vdd)
echo "idd_ma $&idd_ma" > noise_op.txt
noise v(outp,outn) vdiff dec 20 1meg 100meg
setplot previous
write noise.raw inoise_spectrum onoise_spectrum
.endc

.end
