* vga in the form that signoff extract writes with resistance: one unit, the pair devices in two fingers
.subckt vga VDD VSS INP INN OUTP OUTN IREF B0 B1 B2 B3 B4
X0 IREF IREF VSS VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=1.105p ps=7.18u w=3.25u l=2u pre_layout=0
X1 t IREF VSS__1 VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=1.105p ps=7.18u w=3.25u l=2u pre_layout=0
X2 sa B0 t VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=0.6175p ps=3.63u w=3.25u l=0.13u pre_layout=0
X3 t BN0 sb VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=0.6175p ps=3.63u w=3.25u l=0.13u pre_layout=0
X4 BN0 B0 VDD VDD sg13_lv_pmos ad=0.6175p pd=3.63u as=0.6175p ps=3.63u w=3.25u l=0.13u pre_layout=0
X5 BN0 B0 VSS VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=0.6175p ps=3.63u w=3.25u l=0.13u pre_layout=0
X6 sa__1 INP OUTN__1 VSS sg13_lv_nmos ad=1.105p pd=7.18u as=0.6175p ps=3.63u w=3.25u l=0.13u pre_layout=0
X7 OUTN__1 INP sa__1 VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=1.105p ps=7.18u w=3.25u l=0.13u pre_layout=0
X8 sa INN OUTP__1 VSS sg13_lv_nmos ad=1.105p pd=7.18u as=0.6175p ps=3.63u w=3.25u l=0.13u pre_layout=0
X9 OUTP__1 INN sa VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=1.105p ps=7.18u w=3.25u l=0.13u pre_layout=0
X10 sb INP OUTP__1 VSS sg13_lv_nmos ad=1.105p pd=7.18u as=0.6175p ps=3.63u w=3.25u l=0.13u pre_layout=0
X11 OUTP__1 INP sb VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=1.105p ps=7.18u w=3.25u l=0.13u pre_layout=0
X12 sb INN OUTN__1 VSS sg13_lv_nmos ad=1.105p pd=7.18u as=0.6175p ps=3.63u w=3.25u l=0.13u pre_layout=0
X13 OUTN__1 INN sb VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=1.105p ps=7.18u w=3.25u l=0.13u pre_layout=0
X14 VDD OUTP VSS rppd w=0.5u l=10u b=0
X15 VDD OUTN VSS rppd w=0.5u l=10u b=0
Rw0 OUTP OUTP__1 25.5
Rw1 OUTN OUTN__1 25.5
Rw2 sa sa__1 12.0
Rw3 VSS VSS__1 3.5
C0 INP OUTN 2e-16
C1 INN OUTP 2e-16
C2 OUTP__1 VSS 5e-15
C3 OUTN__1 VSS 5e-15
C4 sa VSS 1e-15
C5 sb VSS 1e-15
Rfloat0 t 0 1e15
.ends vga
