* vga in the form that signoff extract writes, with unequal couplings to OUTP and OUTN
.subckt vga VDD VSS INP INN OUTP IREF B0 B1 B2 B3 B4
X0 OUTP INP sa VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=1.105p ps=7.18u w=3.25u l=0.13u pre_layout=0
X1 sa INN OUTP VSS sg13_lv_nmos ad=1.105p pd=7.18u as=0.6175p ps=3.63u w=3.25u l=0.13u pre_layout=0
X2 OUTP INN sb VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=1.105p ps=7.18u w=3.25u l=0.13u pre_layout=0
X3 OUTN INP sb VSS sg13_lv_nmos w=6.5u l=0.13u ng=2 pre_layout=0
X4 sa B0 t VSS sg13_lv_nmos w=3.25u l=0.13u pre_layout=0
X5 OUTP B0 t VSS sg13_lv_nmos w=3.25u l=0.13u pre_layout=0
X6 sa INP sb VSS sg13_lv_nmos w=3.25u l=0.13u pre_layout=0
X7 t IREF VSS VSS sg13_lv_nmos w=3.25u l=2u pre_layout=0
X8 BN0 B0 VDD VDD sg13_lv_pmos w=3.25u l=0.13u pre_layout=0
X9 VDD OUTP VSS rppd w=4u l=3.7u b=0
X10 VDD OUTN VSS rppd w=4u l=3.7u b=0
Cw0 INP OUTP 3e-16
Cw1 INN OUTP 2e-16
Cw2 INP OUTN 1e-16
Cw3 OUTN OUTP 5e-16
Cw4 INN INP 1e-15
Cw5 OUTP VSS 1e-14
Cw6 OUTN sa 4e-16
Cw7 OUTP floating 1e-16
Rfloat0 floating 0 1e15
.ends vga
