* vga in the form that signoff extract writes with capacitance only, with one finger of the pair device on OUTN and INN left out
.subckt vga VDD VSS INP INN OUTP OUTN IREF B0 B1 B2 B3 B4
X0 IREF IREF VSS VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=1.105p ps=7.18u w=3.25u l=2u pre_layout=0
X1 t IREF VSS VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=1.105p ps=7.18u w=3.25u l=2u pre_layout=0
X2 sa B0 t VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=0.6175p ps=3.63u w=3.25u l=0.13u pre_layout=0
X3 t BN0 sb VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=0.6175p ps=3.63u w=3.25u l=0.13u pre_layout=0
X4 BN0 B0 VDD VDD sg13_lv_pmos ad=0.6175p pd=3.63u as=0.6175p ps=3.63u w=3.25u l=0.13u pre_layout=0
X5 BN0 B0 VSS VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=0.6175p ps=3.63u w=3.25u l=0.13u pre_layout=0
X6 sa INP OUTN VSS sg13_lv_nmos ad=1.105p pd=7.18u as=0.6175p ps=3.63u w=3.25u l=0.13u pre_layout=0
X7 OUTN INP sa VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=1.105p ps=7.18u w=3.25u l=0.13u pre_layout=0
X8 sa INN OUTP VSS sg13_lv_nmos ad=1.105p pd=7.18u as=0.6175p ps=3.63u w=3.25u l=0.13u pre_layout=0
X9 OUTP INN sa VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=1.105p ps=7.18u w=3.25u l=0.13u pre_layout=0
X10 sb INP OUTP VSS sg13_lv_nmos ad=1.105p pd=7.18u as=0.6175p ps=3.63u w=3.25u l=0.13u pre_layout=0
X11 OUTP INP sb VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=1.105p ps=7.18u w=3.25u l=0.13u pre_layout=0
X12 sb INN OUTN VSS sg13_lv_nmos ad=1.105p pd=7.18u as=0.6175p ps=3.63u w=3.25u l=0.13u pre_layout=0
X14 VDD OUTP VSS rppd w=0.5u l=10u b=0
X15 VDD OUTN VSS rppd w=0.5u l=10u b=0
C0 INP OUTN 2e-16
C1 INN OUTP 2e-16
C2 OUTP VSS 5e-15
C3 OUTN VSS 5e-15
C4 sa VSS 1e-15
C5 sb VSS 1e-15
Rfloat0 t 0 1e15
.ends vga
