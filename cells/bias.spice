.subckt bias ibias vcmi vbn vcn vbp vcp vrn vrp avdd vss

* input mirror; the copy is 4 % narrow to offset its higher drain voltage
xmi1 ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmi2 vbp ibias vss vss sg13_hv_nmos w=3.84u l=2u ng=1 ad=1.3056p as=1.3056p pd=8.36u ps=8.36u

* pmos reference, 2 uA/um
xmp1 vbp vbp avdd avdd sg13_hv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* nmos reference, wide-swing cascode, 6.25 uA/um
xmp2 vbn vbp avdd avdd sg13_hv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; two fingers: 20 uA into the reference leg, so that its mismatch moves vbn less
xmnc1 vbn vcn nr vss sg13_hv_nmos w=3.2u l=0.5u ng=2 ad=0.608p as=1.088p pd=3.96u ps=7.76u
xmn1 nr vbn vss vss sg13_hv_nmos w=3.2u l=0.5u ng=2 ad=0.608p as=1.088p pd=3.96u ps=7.76u ; two fingers of the sinks' density

* cascode gates from diodes at a quarter of the source density
xmp3 vcn vbp avdd avdd sg13_hv_pmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xmnv vcn vcn vss vss sg13_hv_nmos w=0.8u l=2u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmpv vcp vcp avdd avdd sg13_hv_pmos w=2.5u l=4u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xmn2c vcp vcn n2 vss sg13_hv_nmos w=0.8u l=0.5u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmn2 n2 vbn vss vss sg13_hv_nmos w=0.8u l=0.5u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* vcmi replica: input device at the input pair's density over a tail in triode
xmp4 vcmi vbp avdd avdd sg13_hv_pmos w=10u l=1u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u ; four fingers: 20 uA, so that the replica's mismatch stays a small part of its margin
xmir vcmi vcmi rt vss sg13_hv_nmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u ; input pair density
xmtr rt vbn vss vss sg13_hv_nmos w=4.8u l=0.5u ng=4 ad=0.912p as=1.272p pd=6.32u ps=9.32u ; 1.5x wide for its current: at 1.25x, 11 of 400 mismatch samples lifted vcmi past 1.1 v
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
