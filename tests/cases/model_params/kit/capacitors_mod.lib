* made-up capacitor model in the layout of a kit's library
.model cmim_core C (TC1=1E-3 TC2=0 TNOM=27 CJ=cap_carea CJSW=10E-18)

.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param sf=1E-6
R1 PLUS 1 r=55m
C1 1 MINUS cmim_core l=l/sf w=w/sf scale=1
.ends cap_cmim
