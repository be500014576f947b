drain and gate admittance of one sg13_lv_nmos of 6.5/0.13 um, as one ng = 2 instance (2) and as two ng = 1 instances (1)

* BIAS OF A PAIR DEVICE AT TT
* Magic's areas of the two fingers are given to both writings, so the junctions are the same.
vs s 0 dc 0.28
vg2 g2 0 dc 0.85
vg1 g1 0 dc 0.85
vd2 d2 0 dc 0.70 ac 1
vd1 d1 0 dc 0.70 ac 1

* DEVICE
x2 d2 g2 s 0 sg13_lv_nmos w=6.5u l=0.13u ng=2 ad=2.21p pd=14.36u as=1.235p ps=7.26u pre_layout=0
x1a d1 g1 s 0 sg13_lv_nmos w=3.25u l=0.13u ad=1.105p pd=7.18u as=0.6175p ps=3.63u pre_layout=0
x1b d1 g1 s 0 sg13_lv_nmos w=3.25u l=0.13u ad=1.105p pd=7.18u as=0.6175p ps=3.63u pre_layout=0

.save i(vd1) i(vd2) i(vg1) i(vg2)
.ac lin 1 100meg 100meg
.end
