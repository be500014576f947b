* vga in the form of Magic's netlist, with two fingers listed the same way round and pre_layout 1
.subckt vga VDD VSS INP INN OUTP OUTN IREF B0 B1 B2 B3 B4
X0 OUTP INP sa VSS sg13_lv_nmos ad=0.6p pd=3.6u as=1.1p ps=7.2u w=3.25u l=0.13u pre_layout=1
X1 OUTP INP sa VSS sg13_lv_nmos ad=0.7p pd=3.7u as=1.2p ps=7.3u w=3.25u l=0.13u pre_layout=1
.ends vga
.end
