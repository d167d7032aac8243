* threshold +ratio (v(refp) - v(refn)) from the width ratio of the pairs, after Lin et al., "Low-Power and
* Wide-Bandwidth Cyclic ADC With Capacitor and Opamp Reuse Techniques for CMOS Image Sensor
* Application", Section III-C, eq. 4
.subckt comparator inp inn refp refn strobe out avdd vss ratio=0.25

* tail
xtail tail strobe vss vss sg13_hv_nmos w=48u l=0.45u ng=24 ad=9.12p as=9.72p pd=57.12u ps=61.72u ; holds the common source low, so the 1.0 v reference device stays well on

* input and reference pairs
* the reference devices are 4 x ratio fingers of the input devices' 2 um finger, so that the
* width ratio holds without a narrow-width error
xinp da inp tail vss sg13_hv_nmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; 8 um2 for 2.5 mv of vt sigma, long for a square-law threshold
xrefn da refn tail vss sg13_hv_nmos w={8u*ratio} l=1u ng={4*ratio} ad={1.52p*ratio} as={2.12p*ratio} pd={9.52u*ratio} ps={14.12u*ratio}
xinn db inn tail vss sg13_hv_nmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; matches xinp
xrefp db refp tail vss sg13_hv_nmos w={8u*ratio} l=1u ng={4*ratio} ad={1.52p*ratio} as={2.12p*ratio} pd={9.52u*ratio} ps={14.12u*ratio}

* kickback compensation
* The tail falls by about 1.2 v when strobe rises, and the input channels draw their charge from
* inp and inn. Behind a mux gate this pulled the input common mode some 400 mv below the
* references and moved the threshold by over 150 mv. Each dummy gives its channel charge back as
* strobe rises, and the capacitor takes up the rest.
xkp strobe inp strobe vss sg13_hv_nmos w=6u l=1u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; 3/4 of the input device, cancels most of the charge at every corner
xkn strobe inn strobe vss sg13_hv_nmos w=6u l=1u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xcp inp vss cap_cmim w=10u l=10u ; 150 ff
xcn inn vss cap_cmim w=10u l=10u

* latch
xna outa outb da vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; half the input width, regenerates in under 1 ns
xnb outb outa db vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xpa outa outb avdd avdd sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; holds the losing side high
xpb outb outa avdd avdd sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* reset
* the input drains are precharged as well, so the pairs start each decision in saturation
xra outa strobe avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; precharge within 2 ns of strobe falling
xrb outb strobe avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrda da strobe avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrdb db strobe avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* isolation inverters
* the latch nodes see only these two equal gates, because the state-dependent load of an sr latch
* input moved the threshold by tens of mv
xian sa outa vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; smallest load on outa
xiap sa outa avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xibn sb outb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xibp sb outb avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* nor latch, set by sa
xsn1 qb sa vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum logic
xsn2 qb q vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsp1 sm sa avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; stacked, twice the nmos width
xsp2 qb q sm avdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrn1 q sb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrn2 q qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrp1 rm sb avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrp2 q qb rm avdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output, with a dummy on q to balance the latch
xon out qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives one level_down
xop out qb avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqn qd q vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqp qd q avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends
