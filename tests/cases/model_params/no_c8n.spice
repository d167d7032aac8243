* array.spice with one capacitor left out
.subckt other a b
x1 a b cap_cmim w=30u l=30u
.ends
.subckt mdac_array sump sumn outp outn
+ vcmi avdd vss
X1 t1p b1p cap_cmim l=10u w=10u
X2 b1p t1p cap_cmim l=10u w=10u
X3 t1n b1n cap_cmim l=10u w=10u
X4 t1n b1n cap_cmim l=10u w=10u
X5 t2p b2p cap_cmim l=10u w=10u
X6 t2n b2n cap_cmim l=10u w=10u
X7 t3p b3p cap_cmim l=10u w=10u
X8 t3n b3n cap_cmim l=10u w=10u
X9 t4p b4p cap_cmim l=10u w=10u
X10 t4n b4n cap_cmim l=10u w=10u
X11 t7p b7p cap_cmim l=10u w=10u
X12 t7n b7n cap_cmim l=10u w=10u
X13 t8p b8p cap_cmim l=10u w=10u
X15 vss vss cap_cmim l=10u w=10u
X16 t1p c1_top_sum sump vss sg13_hv_nmos w=32u l=0.45u
Cw0 t1p b1p 1f
Cw1 b3n t3n 2e-15
Cw2 sump vss 100f
Cw3 sump t1p 20f
Cw4 sumn vss 0.1p
Cw5 t1p b2p 5f
Cw6 sump sumn 10f
.ends
