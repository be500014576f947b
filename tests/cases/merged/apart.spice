* vga in the form of Magic's netlist, with fingers that differ from X0 in one thing each, and X7, which is X0 the other way round
.subckt vga VDD VSS INP INN OUTP OUTN IREF B0 B1 B2 B3 B4
X0 OUTP INP sa VSS sg13_lv_nmos ad=0.6p pd=3.6u as=1.1p ps=7.2u w=3.25u l=0.13u pre_layout=0
X1 OUTP INP sa VSS sg13_lv_nmos ad=0.6p pd=3.6u as=1.1p ps=7.2u w=3.25u l=0.15u pre_layout=0
X2 OUTP INP sa VSS sg13_lv_nmos ad=0.6p pd=3.6u as=1.1p ps=7.2u w=6.5u l=0.13u pre_layout=0
X3 OUTP INN sa VSS sg13_lv_nmos ad=0.6p pd=3.6u as=1.1p ps=7.2u w=3.25u l=0.13u pre_layout=0
X4 OUTP INP sa VDD sg13_lv_nmos ad=0.6p pd=3.6u as=1.1p ps=7.2u w=3.25u l=0.13u pre_layout=0
X5 OUTP INP sb VSS sg13_lv_nmos ad=0.6p pd=3.6u as=1.1p ps=7.2u w=3.25u l=0.13u pre_layout=0
X6 OUTP INP sa VSS sg13_lv_pmos ad=0.6p pd=3.6u as=1.1p ps=7.2u w=3.25u l=0.13u pre_layout=0
X7 sa INP OUTP VSS sg13_lv_nmos ad=1.1p pd=7.2u as=0.6p ps=3.6u w=3.25u l=0.13u pre_layout=0
.ends vga
