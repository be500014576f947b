* vga in the form that signoff extract writes, with unequal couplings to OUTP and OUTN
.subckt vga VDD VSS INP INN OUTP OUTN IREF B0 B1 B2 B3 B4
X0 OUTP INP sa VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=1.105p ps=7.18u w=3.25u l=0.13u pre_layout=0
X1 sa INN OUTP VSS sg13_lv_nmos ad=1.105p pd=7.18u as=0.6175p ps=3.63u w=3.25u l=0.13u pre_layout=0
X2 OUTP INN sb VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=1.105p ps=7.18u w=3.25u l=0.13u pre_layout=0
X3 OUTN INP sb VSS sg13_lv_nm