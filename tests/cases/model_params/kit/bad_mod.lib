* made-up capacitor model whose wrapper passes its sides in metres
.model cmim_core C (TC1=1E-3 TC2=0 TNOM=27 CJ=cap_carea CJSW=10E-18)

.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
C1 PLUS MINUS cmim_core l=l w=w
.ends cap_cmim
