* vga with a continuation line after a comment
.subckt vga VDD VSS INP INN OUTP OUTN IREF B0 B1 B2 B3 B4
* the pair
+ w=3.25u
.ends vga
