* vga with a capacitor of no value and one of the least positive value
.subckt vga VDD VSS INP INN OUTP OUTN IREF B0 B1 B2 B3 B4
Cw0 INP OUTP 1e-300
Cw1 INN OUTP 0
.ends vga
