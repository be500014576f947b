* vga in the form of Magic's netlist, with an .ends of another cell
.subckt vga VDD VSS INP INN OUTP OUTN IREF B0 B1 B2 B3 B4
X0 OUTP INP sa VSS sg13_lv_nmos ad=0.6p pd=3.6u as=1.1p ps=7.2u w=3.25u l=0.13u pre_layout=0
X1 sa INP OUTP VSS sg13_lv_nmos ad=1p pd=7u as=0.5p ps=3.5u w=3.25u l=0.13u pre_layout=0
X2 VDD OUTP VSS rppd l=3.7u w=2u b=0
Cw0 INP OUTP 3e-16
Cw1  OUTN   OUTP 5e-16
Rfloat0 floating 0 1e15
Cw2 OUTP floating 2e-15
.ends vga_unit
