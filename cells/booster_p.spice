.subckt booster_p in ref out vbn vcn vbp vcp avdd vss

* 14 uA tail, cascoded because its drain sits near avdd - 1.5 V
xtailc s vcn t vss sg13_hv_nmos w=2.24u l=0.5u ng=2 ad=0.4256p as=0.7616p pd=2.96u ps=5.92u ; 6.25 uA/um, sets the loop crossover near 300 MHz at tt
xtail t vbn vss vss sg13_hv_nmos w=2.24u l=0.5u ng=2 ad=0.4256p as=0.7616p pd=2.96u ps=5.92u
xin1 f1 ref s vss sg13_hv_nmos w=5u l=0.45u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; one finger, little drain capacitance on the folding node
xin2 f2 in s vss sg13_hv_nmos w=5u l=0.45u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* 18 uA sources and folded cascodes, 11 uA in each output branch
xsr1 f1 vbp avdd avdd sg13_hv_pmos w=9u l=1u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u ; 2 uA/um from the vbp reference
xsr2 f2 vbp avdd avdd sg13_hv_pmos w=9u l=1u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u
xcs1 d1 vcp f1 avdd sg13_hv_pmos w=5u l=0.4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; shortest length, keeps the folding pole above 1 GHz
xcs2 out vcp f2 avdd sg13_hv_pmos w=5u l=0.4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* mirror load
xld1 d1 d1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small gates put the mirror pole near 1 GHz
xld2 out d1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends
