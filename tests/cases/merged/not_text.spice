* vga in the form of Magic's netlist, with bytes that are no UTF-8
.subckt vga VDD VSS
X0 OUTP INP sa VSS sg13_lv_nmos w=3.25u ÿþ
.ends vga
