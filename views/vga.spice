* vga: written by gemsize from specs/vga.toml
.subckt vga_slice OUTP OUTN INP INN B BN VBN VSS T
XMA1 OUTN INP SA VSS sg13_lv_nmos w=6.5u l=0.13u ng=2
XMA2 OUTP INN SA VSS sg13_lv_nmos w=6.5u l=0.13u ng=2
XMB1 OUTP INP SB VSS sg13_lv_nmos w=6.5u l=0.13u ng=2
XMB2 OUTN INN SB VSS sg13_lv_nmos w=6.5u l=0.13u ng=2
XMSA SA B T VSS sg13_lv_nmos w=13u l=0.13u ng=4
XMSB SB BN T VSS sg13_lv_nmos w=13u l=0.13u ng=4
XMT T VBN VSS VSS sg13_lv_nmos w=91u l=2u ng=28
.ends vga_slice

.subckt vga VDD VSS INP INN OUTP OUTN IREF B0 B1 B2 B3 B4
* REFERENCE MIRROR on the IREF port, which is the units' VBN net
xmref IREF IREF VSS VSS sg13_lv_nmos w=13u l=2u ng=4
* BIT INVERTERS
xmp0 BN0 B0 VDD VDD sg13_lv_pmos w=3.25u l=0.13u ng=1
xmn0 BN0 B0 VSS VSS sg13_lv_nmos w=3.25u l=0.13u ng=1
xmp1 BN1 B1 VDD VDD sg13_lv_pmos w=3.25u l=0.13u ng=1
xmn1 BN1 B1 VSS VSS sg13_lv_nmos w=3.25u l=0.13u ng=1
xmp2 BN2 B2 VDD VDD sg13_lv_pmos w=3.25u l=0.13u ng=1
xmn2 BN2 B2 VSS VSS sg13_lv_nmos w=3.25u l=0.13u ng=1
xmp3 BN3 B3 VDD VDD sg13_lv_pmos w=3.25u l=0.13u ng=1
xmn3 BN3 B3 VSS VSS sg13_lv_nmos w=3.25u l=0.13u ng=1
xmp4 BN4 B4 VDD VDD sg13_lv_pmos w=3.25u l=0.13u ng=1
xmn4 BN4 B4 VSS VSS sg13_lv_nmos w=3.25u l=0.13u ng=1
* LOADS
xrlp VDD OUTP VSS rppd w=4u l=3.7u b=0
xrln VDD OUTN VSS rppd w=4u l=3.7u b=0
* CELLS
xc0_u0 OUTP OUTN INP INN B0 BN0 IREF VSS T0 vga_slice
xc1_u0 OUTP OUTN INP INN B1 BN1 IREF VSS T1 vga_slice
xc1_u1 OUTP OUTN INP INN B1 BN1 IREF VSS T1 vga_slice
xc2_u0 OUTP OUTN INP INN B2 BN2 IREF VSS T2 vga_slice
xc2_u1 OUTP OUTN INP INN B2 BN2 IREF VSS T2 vga_slice
xc2_u2 OUTP OUTN INP INN B2 BN2 IREF VSS T2 vga_slice
xc2_u3 OUTP OUTN INP INN B2 BN2 IREF VSS T2 vga_slice
xc3_u0 OUTP OUTN INP INN B3 BN3 IREF VSS T3 vga_slice
xc3_u1 OUTP OUTN INP INN B3 BN3 IREF VSS T3 vga_slice
xc3_u2 OUTP OUTN INP INN B3 BN3 IREF VSS T3 vga_slice
xc3_u3 OUTP OUTN INP INN B3 BN3 IREF VSS T3 vga_slice
xc3_u4 OUTP OUTN INP INN B3 BN3 IREF VSS T3 vga_slice
xc3_u5 OUTP OUTN INP INN B3 BN3 IREF VSS T3 vga_slice
xc3_u6 OUTP OUTN INP INN B3 BN3 IREF VSS T3 vga_slice
xc3_u7 OUTP OUTN INP INN B3 BN3 IREF VSS T3 vga_slice
xc4_u0 OUTP OUTN INP INN B4 BN4 IREF VSS T4 vga_slice
xc4_u1 OUTP OUTN INP INN B4 BN4 IREF VSS T4 vga_slice
xc4_u2 OUTP OUTN INP INN B4 BN4 IREF VSS T4 vga_slice
xc4_u3 OUTP OUTN INP INN B4 BN4 IREF VSS T4 vga_slice
xc4_u4 OUTP OUTN INP INN B4 BN4 IREF VSS T4 vga_slice
xc4_u5 OUTP OUTN INP INN B4 BN4 IREF VSS T4 vga_slice
xc4_u6 OUTP OUTN INP INN B4 BN4 IREF VSS T4 vga_slice
xc4_u7 OUTP OUTN INP INN B4 BN4 IREF VSS T4 vga_slice
xc4_u8 OUTP OUTN INP INN B4 BN4 IREF VSS T4 vga_slice
xc4_u9 OUTP OUTN INP INN B4 BN4 IREF VSS T4 vga_slice
xc4_u10 OUTP OUTN INP INN B4 BN4 IREF VSS T4 vga_slice
xc4_u11 OUTP OUTN INP INN B4 BN4 IREF VSS T4 vga_slice
xc4_u12 OUTP OUTN INP INN B4 BN4 IREF VSS T4 vga_slice
xc4_u13 OUTP OUTN INP INN B4 BN4 IREF VSS T4 vga_slice
xc4_u14 OUTP OUTN INP INN B4 BN4 IREF VSS T4 vga_slice
xc4_u15 OUTP OUTN INP INN B4 BN4 IREF VSS T4 vga_slice
.ends vga
