* vga stand-in: differential output 4 vid - 30 vid^3 - 36000 vid^5
.subckt vga VDD VSS INP INN OUTP OUTN IREF B0 B1 B2 B3 B4
.param a1=4 a3=-30 a5=-36000 level=0.6
Rref IREF VSS 10k

* TRANSFER
* In a B source x^3 is |x|^3 for negative x (ngspice-45), so the powers are written as products.
Bcube cube VSS v = v(INP, INN) * v(INP, INN) * v(INP, INN)
Bod od VSS v = {a1} * v(INP, INN) + {a3} * v(cube) + {a5} * v(cube) * v(INP, INN) * v(INP, INN)
Boutp OUTP VSS v = {level} + v(od) / 2
Boutn OUTN VSS v = {level} - v(od) / 2
.ends vga
