.subckt tgate a b on on_b avdd vss nn=2 np=4
* fingers of 4 um; junctions as the kit computes them for an even finger count
.param wf=4u z1=0.34u z2=0.38u
xn a on b vss sg13_hv_nmos w={nn*wf} l=0.45u ng={nn}
+ as={wf*(2*z1+(nn-2)/2*z2)} ad={wf*z2/2*nn} ps={2*(wf*(2+(nn-2)/2)+2*z1+(nn-2)/2*z2)} pd={(wf+z2)*nn}
xp a on_b b avdd sg13_hv_pmos w={np*wf} l=0.4u ng={np}
+ as={wf*(2*z1+(np-2)/2*z2)} ad={wf*z2/2*np} ps={2*(wf*(2+(np-2)/2)+2*z1+(np-2)/2*z2)} pd={(wf+z2)*np}
.ends
