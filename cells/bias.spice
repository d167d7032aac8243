.subckt bias ibias vcmi vbn vcn vbp vcp vrn vrp avdd vss

* input mirror; the copy is 4 % narrow to offset its higher drain voltage
xmi1 ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmi2 vbp ibias vss vss sg13_hv_nmos w=3.84u l=2u ng=1 ad=1.3056p as=1.3056p pd=8.36u ps=8.36u

* pmos reference, 2 uA/um
xmp1 vbp vbp avdd avdd sg13_hv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* nmos reference, wide-swing cascode, 6.25 uA/um
xmp2 vbn vbp avdd avdd sg13_hv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmnc1 vbn vcn nr vss sg13_hv_nmos w=1.6u l=0.5u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmn1 nr vbn vss vss sg13_hv_nmos w=1.6u l=0.5u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u

* cascode gates from diodes at a quarter of the source density
xmp3 vcn vbp avdd avdd sg13_hv_pmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xmnv vcn vcn vss vss sg13_hv_nmos w=0.8u l=2u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmpv vcp vcp avdd avdd sg13_hv_pmos w=2.5u l=4u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xmn2c vcp vcn n2 vss sg13_hv_nmos w=0.8u l=0.5u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmn2 n2 vbn vss vss sg13_hv_nmos w=0.8u l=0.5u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* vcmi replica: input device at the input pair's density over a tail at the ota tail's
* density; the tail is 1.25x wide for its 5 uA, so it settles just inside triode
xmp4 vcmi vbp avdd avdd sg13_hv_pmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xmir vcmi vcmi rt vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmtr rt vbn vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcd1 vcmi vss cap_cmim w=30u l=30u
xcd2 vcmi vss cap_cmim w=30u l=30u
xcd3 vcmi vss cap_cmim w=30u l=30u
xcd4 vcmi vss cap_cmim w=30u l=30u

* booster references, 5 uA through 100 k and 90 k of rppd
* fed from the input mirror alone: a reference taken from vbp or vcn closes a loop from the
* cascode sources through the load gates back into the boosters' reference inputs
xmi3 pr ibias vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpr pr pr avdd avdd sg13_hv_pmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xmp5 vrn pr avdd avdd sg13_hv_pmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xrn vrn vss vss rppd w=0.5u l=192u
xrp avdd vrp vss rppd w=0.5u l=173u
xmi4 vrp ibias vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcrn1 vrn vss cap_cmim w=30u l=30u
xcrn2 vrn vss cap_cmim w=30u l=30u
xcrp1 vrp avdd cap_cmim w=30u l=30u
xcrp2 vrp avdd cap_cmim w=30u l=30u

* bias line decoupling
* vbn takes the cmfb refresh charge once a slot and vbp the kick of the load gates when the outputs
* swing. With 2.7 pF on every line the lines came up one after another over more than 1 us at
* ss_cold, the ota's cascodes off meanwhile, so each line keeps one cell and the cascode lines,
* which see only small gates, 0.6 pF.
xcbn1 vbn vss cap_cmim w=30u l=30u
xccn1 vcn vss cap_cmim w=20u l=20u
xcbp1 vbp avdd cap_cmim w=30u l=30u
xccp1 vcp avdd cap_cmim w=20u l=20u
.ends
