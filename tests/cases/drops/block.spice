* Stand-in for Magic's resistive netlist of cell vga: one unit on t0 and one tail finger on each other tail net
.subckt vga VDD VSS INP INN OUTP OUTN IREF B0 B1 B2 B3 B4
* SUPPLY AND LOADS
Rw0 VDD VDD__label0xn1 10
X0 OUTP__label4xt0 VDD__label0xn1 VSS__label1xt0 rppd l=3.7u w=2u b=0 postsim=1
X1 VDD__label0xn1 OUTN__label5xt0 VSS__label1xt0 rppd l=3.7u w=2u b=0 postsim=1
X2 VSS__label1xt0 VSS__label1xt0 VSS__label1xt0 rppd l=3.7u w=2u b=0 postsim=1
* OUTPUTS
Rw1 OUTP OUTP__label4xt0 1
Rw2 OUTP__label4xt0 OUTP__label4xt1 5
Rw3 OUTP__label4xt0 OUTP__label4xt2 5
Rw4 OUTN OUTN__label5xt0 1
Rw5 OUTN__label5xt0 OUTN__label5xt1 5
Rw6 OUTN__label5xt0 OUTN__label5xt2 5
* PAIRS: MA1 in two fingers and MA2 on xc0_u0_sa, MB1 and MB2 on xc0_u0_sb
X3 OUTN__label5xt1 INP xc0_u0_sa__a_10_20t0 VSS__label1xt0 sg13_lv_nmos w=3.25u l=0.13u pre_layout=0
X4 xc0_u0_sa__a_10_20t2 INP OUTN__label5xt1 VSS__label1xt0 sg13_lv_nmos w=3.25u l=0.13u pre_layout=0
X5 OUTP__label4xt1 INN xc0_u0_sa__a_10_20t1 VSS__label1xt0 sg13_lv_nmos w=3.25u l=0.13u pre_layout=0
X6 OUTP__label4xt2 INP xc0_u0_sb__a_10_30t0 VSS__label1xt0 sg13_lv_nmos w=3.25u l=0.13u pre_layout=0
X7 xc0_u0_sb__a_10_30t1 INN OUTN__label5xt2 VSS__label1xt0 sg13_lv_nmos w=3.25u l=0.13u pre_layout=0
Rw7 xc0_u0_sa__a_10_20t0 xc0_u0_sa__a_10_20n1 4
Rw8 xc0_u0_sa__a_10_20t2 xc0_u0_sa__a_10_20n1 4
Rw9 xc0_u0_sa__a_10_20n1 xc0_u0_sa__a_10_20t1 1
Rw10 xc0_u0_sb__a_10_30t0 xc0_u0_sb__a_10_30t1 2
* SWITCHES
X8 xc0_u0_sa__a_10_20n1 B0 t0__a_5_5t0 VSS__label1xt0 sg13_lv_nmos w=3.25u l=0.13u pre_layout=0
X9 t0__a_5_5t1 B1 xc0_u0_sb__a_10_30t0 VSS__label1xt0 sg13_lv_nmos w=3.25u l=0.13u pre_layout=0
* TAILS
Rw11 t0__a_5_5t0 t0__a_5_5t2 2
Rw12 t0__a_5_5t1 t0__a_5_5t2 2
X10 t0__a_5_5t2 IREF VSS__label1xt1 VSS__label1xt0 sg13_lv_nmos w=3.25u l=2u pre_layout=0
X11 VSS__label1xt3 IREF t1__a_5_6t0 VSS__label1xt0 sg13_lv_nmos w=3.25u l=2u pre_layout=0
X12 t2__a_5_7t0 IREF VSS__label1xt3 VSS__label1xt0 sg13_lv_nmos w=3.25u l=2u pre_layout=0
X13 t3__a_5_8t0 IREF VSS__label1xt3 VSS__label1xt0 sg13_lv_nmos w=3.25u l=2u pre_layout=0
X14 t4__a_5_9t0 IREF VSS__label1xt3 VSS__label1xt0 sg13_lv_nmos w=3.25u l=2u pre_layout=0
Rw13 t1__a_5_6t0 t1__a_5_6n1 1
Rw14 t2__a_5_7t0 t2__a_5_7n1 1
Rw15 t3__a_5_8t0 t3__a_5_8n1 1
Rw16 t4__a_5_9t0 t4__a_5_9n1 1
* MREF
X15 IREF IREF VSS__label1xt2 VSS__label1xt0 sg13_lv_nmos w=3.25u l=2u pre_layout=0
X16 VSS__label1xt2 IREF IREF__label6xt0 VSS__label1xt0 sg13_lv_nmos w=3.25u l=2u pre_layout=0
Rw17 IREF IREF__label6xt0 3
* VSS
Rw18 VSS VSS__label1xt0 20
Rw19 VSS__label1xt0 VSS__label1xt1 15
Rw20 VSS__label1xt0 VSS__label1xt2 15
Rw21 VSS__label1xt0 VSS__label1xt3 15
* DUMMY, TIE AND COUPLING
X17 VSS__label1xt0 VSS__label1xt0 VSS__label1xt0 VSS__label1xt0 sg13_lv_nmos w=3.25u l=0.13u pre_layout=0
Rfloat0 t4__a_5_9n1 0 1e15
Cw0 OUTP__label4xt0 VSS 1.5e-15
.ends vga
