vga testbench: operating point at code 31 with every node of the block written, for the rail drops

* PARAMETERS
* vincm and iref copy build/vga/sizing.json.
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

* INPUT AND LOAD
Vinp inp 0 dc {vincm}
Vinn inn 0 dc {vincm}
Cload outp outn {cload}

* DEVICE UNDER TEST
* VSS is on ground 0, which gemsize drops takes as the VSS pin.
xdut vdd 0 inp inn outp outn iref b0 b1 b2 b3 b4 vga

* gemsize drops reads every node voltage of the block from rails.raw, by its name in the netlist
* under xdut.
.control
op
write rails.raw all
let idd_ma = -1000 * i(vdd)
print idd_ma
.endc

.end
