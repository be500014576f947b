* vga with a capacitor ahead of its .subckt line
Cw0 INP OUTP 3e-16
.subckt vga VDD VSS INP INN OUTP OUTN IREF B0 B1 B2 B3 B4
X0 OUTP INP sa VSS sg13_lv_nmos ad=0.6p pd=3.6u as=1.1p ps=7.2u w=3.25u l=0.13u pre_layout=0
.ends vga
