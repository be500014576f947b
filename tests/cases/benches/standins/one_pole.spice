* vga stand-in: gain 4 through one pole of 58 ns (1 kOhm and 58 pF)
.subckt vga VDD VSS INP INN OUTP OUTN IREF B0 B1 B2 B3 B4
.param gain=4 level=0.6
Rref IREF VSS 10k

* TRANSFER
Egain drive VSS INP INN {gain}
Rpole drive od 1k
Cpole od VSS 58p
Boutp OUTP VSS v = {level} + v(od) / 2
Boutn OUTN VSS v = {level} - v(od) / 2
.ends vga
