* vga in the form of Magic's netlist, with three dummy fingers whose drain, gate and source are all on VSS
.subckt vga VDD VSS INP INN OUTP OUTN IREF B0 B1 B2 B3 B4
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=1.79066n ps=0.01493 w=3.25u l=2u pre_layout=0
X1 t0 IREF VSS VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=0.6175p ps=3.63u w=3.25u l=2u pre_layout=0
X2 VSS VSS VSS VSS sg13_lv_nmos ad=0.6175p pd=3.63u as=0 ps=0 w=3.25u l=2u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=1.105p pd=7.18u as=0 ps=0 w=3.25u l=2u pre_layout=0
.ends vga
