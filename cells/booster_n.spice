.subckt booster_n in ref out vbp vbn vcn avdd vss

* 9 uA tail, 4.5 uA a side in weak inversion
xtail s vbp avdd avdd sg13_hv_pmos w=4.5u l=1u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; sets the loop crossover near 260 MHz at tt, 3.3x the main loop in slots 8 and 9
xin1 f1 ref s avdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; one finger, little drain capacitance on the folding node
xin2 f2 in s avdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* 11 uA sinks and folded cascodes, 6.5 uA in each output branch
xsk1 f1 vbn vss vss sg13_hv_nmos w=1.76u l=0.5u ng=1 ad=0.5984p as=0.5984p pd=4.2u ps=4.2u ; 6.25 uA/um from the vbn reference
xsk2 f2 vbn vss vss sg13_hv_nmos w=1.76u l=0.5u ng=1 ad=0.5984p as=0.5984p pd=4.2u ps=4.2u
xcs1 d1 vcn f1 vss sg13_hv_nmos w=1.4u l=0.45u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u ; shortest length, keeps the folding pole above 1 GHz
xcs2 out vcn f2 vss sg13_hv_nmos w=1.4u l=0.45u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u

* mirror load; no cascode, so the output reaches within 0.3 V of avdd
xld1 d1 d1 avdd avdd sg13_hv_pmos w=0.6u l=0.4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; small gates put the mirror pole near 1 GHz
xld2 out d1 avdd avdd sg13_hv_pmos w=0.6u l=0.4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* power-up
xcs s avdd cap_cmim w=10u l=10u ; 150 ff: slows the fall of the tail node, which floats with the fold nodes until vbn is up; 38 ff still stopped the converter with the extracted array
.ends
