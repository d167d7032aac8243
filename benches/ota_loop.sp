ota_loop: differential, common-mode and booster loop gains of the ota in the slot 0, 1, 2, 3 to 7 and 8 to 9 networks
.include cells/ota.spice

.func level(typical, slow, fast) {vdd > 3.45 ? fast : vdd > 3.15 ? typical : slow}

* one slot network: bias, ota with all its loops opened at probes, array with its switches held
* in the slot's state, sub-adc mux and comparator inputs; pha = 1 holds the cmfb in phase a
.subckt slotnet
+ c1ts=0 c2ts=0 c34ts=0 c78ts=0 c12tc=0 c34tc=0 c78tc=0 trk=0 c2o=0 c3o=0 c4o=0 c7o=0 c8o=0
+ c1z=0 c2z=0 c3z=0 c7z=0 res=0 rst=0 pha=0

* supplies and bench references
vdd avdd_s 0 {vdd}
rdd avdd_s avdd 1
vcms vcm_s 0 1.5
rcm vcm_s vcm 50
vrps vrefp_s 0 2.0
rrp vrefp_s vrefp 50
vrns vrefn_s 0 1.0
rrn vrefn_s vrefn 50
vins vin_s 0 1.5
rinp vin_s vinp 50
rinn vin_s vinn 50
ibias avdd ibias 10u
rbias avdd ibias 10meg

xbias ibias vcmi vbn vcn vbp vcp vrn vrp avdd 0 bias
xota inp inn outp outn vcm cmfb_a cmfb_a_b cmfb_b cmfb_b_b vbn vcn vbp vcp vrn vrp cmo tg
+ bnp gnp bnn gnn bpp gpp bpn gpn avdd 0 ota_open

* cmfb phase
vca cmfb_a 0 {pha*vdd}
vcab cmfb_a_b 0 {(1-pha)*vdd}
vcb cmfb_b 0 {(1-pha)*vdd}
vcbb cmfb_b_b 0 {pha*vdd}

xarray sump sumn outp outn vinp vinn vrefp vrefn vcm vcmi
+ c1ts c1ts_b c2ts c2ts_b c34ts c34ts_b c78ts c78ts_b c12tc c12tc_b c34tc c34tc_b c78tc c78tc_b trk trk_b trk trk_b
+ c2o c2o_b c3o c3o_b c4o c4o_b c7o c7o_b c8o c8o_b
+ 0 avdd avdd 0 0 avdd c1z c1z_b c2z c2z_b c3z c3z_b c7z c7z_b
+ rst rst_b avdd 0 mdac_array

* switch controls
vc1ts c1ts 0 {c1ts*vdd}
vc1tsb c1ts_b 0 {(1-c1ts)*vdd}
vc2ts c2ts 0 {c2ts*vdd}
vc2tsb c2ts_b 0 {(1-c2ts)*vdd}
vc34ts c34ts 0 {c34ts*vdd}
vc34tsb c34ts_b 0 {(1-c34ts)*vdd}
vc78ts c78ts 0 {c78ts*vdd}
vc78tsb c78ts_b 0 {(1-c78ts)*vdd}
vc12tc c12tc 0 {c12tc*vdd}
vc12tcb c12tc_b 0 {(1-c12tc)*vdd}
vc34tc c34tc 0 {c34tc*vdd}
vc34tcb c34tc_b 0 {(1-c34tc)*vdd}
vc78tc c78tc 0 {c78tc*vdd}
vc78tcb c78tc_b 0 {(1-c78tc)*vdd}
vtrk trk 0 {trk*vdd}
vtrkb trk_b 0 {(1-trk)*vdd}
vc2o c2o 0 {c2o*vdd}
vc2ob c2o_b 0 {(1-c2o)*vdd}
vc3o c3o 0 {c3o*vdd}
vc3ob c3o_b 0 {(1-c3o)*vdd}
vc4o c4o 0 {c4o*vdd}
vc4ob c4o_b 0 {(1-c4o)*vdd}
vc7o c7o 0 {c7o*vdd}
vc7ob c7o_b 0 {(1-c7o)*vdd}
vc8o c8o 0 {c8o*vdd}
vc8ob c8o_b 0 {(1-c8o)*vdd}
vc1z c1z 0 {c1z*vdd}
vc1zb c1z_b 0 {(1-c1z)*vdd}
vc2z c2z 0 {c2z*vdd}
vc2zb c2z_b 0 {(1-c2z)*vdd}
vc3z c3z 0 {c3z*vdd}
vc3zb c3z_b 0 {(1-c3z)*vdd}
vc7z c7z 0 {c7z*vdd}
vc7zb c7z_b 0 {(1-c7z)*vdd}
vrst rst 0 {rst*vdd}
vrstb rst_b 0 {(1-rst)*vdd}
vres res 0 {res*vdd}
vresb res_b 0 {(1-res)*vdd}

* sub-adc mux and comparators as in adc_core; strobes low, where the inputs load least
xmuxrp outp subp res res_b avdd 0 tgate
xmuxrn outn subn res res_b avdd 0 tgate
xmuxip vinp subp res_b res avdd 0 tgate
xmuxin vinn subn res_b res avdd 0 tgate
xcmp_high subp subn vrefp vrefn 0 sub_high avdd 0 comparator ratio=0.25
xcmp_low subp subn vrefn vrefp 0 sub_low avdd 0 comparator ratio=0.25
xcmp_fhigh outp outn vrefp vrefn 0 flash_high avdd 0 comparator ratio=0.5
xcmp_fmid outp outn vcm vcm 0 flash_mid avdd 0 comparator ratio=0.5
xcmp_flow outp outn vrefn vrefp 0 flash_low avdd 0 comparator ratio=0.5

xp sump sumn inn inp cmo tg outp outn vcmi vcm vbn bnp gnp bnn gnn bpp gpp bpn gpn probes

* Starting levels for the operating point, from this bench's own operating points at tt, ff_cold and
* the mean of ss_cold and ss_hot; level() picks them by the supply of the corner. Each of the seven
* operating points of the run (one op, six ac) starts again from these, so every node that Newton
* would otherwise reach only on leakage is given here: without them it takes 40 to 60 iterations
* an operating point, or falls back on gmin stepping at several thousand.
.nodeset v(outp)={level(1.52, 1.53, 1.55)} v(outn)={level(1.52, 1.53, 1.55)}
.nodeset v(sump)={level(0.92, 0.96, 0.89)} v(sumn)={level(0.92, 0.96, 0.89)}
.nodeset v(inp)={level(0.92, 0.96, 0.89)} v(inn)={level(0.92, 0.96, 0.89)}
.nodeset v(tg)={level(0.87, 0.94, 0.81)} v(cmo)={level(0.87, 0.94, 0.81)}
.nodeset v(xp.hold)={level(0.87, 0.94, 0.81)}
.nodeset v(vbn)={level(0.84, 0.91, 0.77)} v(vcn)={level(1.09, 1.14, 1.02)}
.nodeset v(vrn)={level(0.53, 0.58, 0.49)} v(vcmi)={level(0.92, 0.96, 0.89)}
.nodeset v(ibias)={level(0.92, 0.98, 0.89)}
.nodeset v(vbp)={level(2.30, 1.94, 2.63)} v(vcp)={level(1.89, 1.54, 2.28)}
.nodeset v(vrp)={level(2.82, 2.48, 3.15)} v(xbias.pr)={level(2.29, 1.93, 2.62)}
.nodeset v(xbias.nr)={level(0.219, 0.211, 0.217)} v(xbias.n2)={level(0.240, 0.224, 0.247)}
.nodeset v(xbias.rt)={level(0.133, 0.132, 0.126)} v(xota.xcore.tail)={level(0.131, 0.130, 0.124)}
.nodeset v(xota.xcm.sop)={level(1.52, 1.53, 1.55)} v(xota.xcm.son)={level(1.52, 1.53, 1.55)}
.nodeset v(xota.xcm.scp)={level(0.87, 0.94, 0.81)} v(xota.xcm.scn)={level(0.87, 0.94, 0.81)}
.nodeset v(gnp)={level(1.46, 1.59, 1.35)} v(gnn)={level(1.46, 1.59, 1.35)}
.nodeset v(bnp)={level(1.46, 1.59, 1.35)} v(bnn)={level(1.46, 1.59, 1.35)}
.nodeset v(gpp)={level(1.74, 1.32, 2.13)} v(gpn)={level(1.74, 1.32, 2.13)}
.nodeset v(bpp)={level(1.74, 1.32, 2.13)} v(bpn)={level(1.74, 1.32, 2.13)}
.nodeset v(xota.xp)={level(0.54, 0.58, 0.51)} v(xota.xn)={level(0.54, 0.58, 0.51)}
.nodeset v(xota.yp)={level(2.81, 2.47, 3.13)} v(xota.yn)={level(2.81, 2.47, 3.13)}
.nodeset v(xota.xbnp.s)={level(1.78, 1.81, 1.78)} v(xota.xbnp.f1)={level(0.290, 0.264, 0.298)}
.nodeset v(xota.xbnp.f2)={level(0.272, 0.258, 0.269)} v(xota.xbnp.d1)={level(2.20, 1.82, 2.58)}
.nodeset v(xota.xbnn.s)={level(1.78, 1.81, 1.78)} v(xota.xbnn.f1)={level(0.290, 0.264, 0.298)}
.nodeset v(xota.xbnn.f2)={level(0.272, 0.258, 0.269)} v(xota.xbnn.d1)={level(2.20, 1.82, 2.58)}
.nodeset v(xota.xbpp.s)={level(1.83, 1.47, 2.18)} v(xota.xbpp.f1)={level(2.86, 2.58, 3.19)}
.nodeset v(xota.xbpp.f2)={level(2.87, 2.59, 3.22)} v(xota.xbpp.d1)={level(0.88, 0.95, 0.79)}
.nodeset v(xota.xbpp.t)={level(0.238, 0.221, 0.243)}
.nodeset v(xota.xbpn.s)={level(1.83, 1.47, 2.18)} v(xota.xbpn.f1)={level(2.86, 2.58, 3.19)}
.nodeset v(xota.xbpn.f2)={level(2.87, 2.59, 3.22)} v(xota.xbpn.d1)={level(0.88, 0.95, 0.79)}
.nodeset v(xota.xbpn.t)={level(0.238, 0.221, 0.243)}
.nodeset v(xcmp_high.tail)={level(1.39, 1.33, 1.35)} v(xcmp_low.tail)={level(1.39, 1.33, 1.35)}
.nodeset v(xcmp_fhigh.tail)={level(1.41, 1.35, 1.37)} v(xcmp_flow.tail)={level(1.41, 1.35, 1.37)}
.nodeset v(xcmp_fmid.tail)={level(1.07, 1.01, 1.02)}

* array plates, driven ones at their source and floating ones where their off switches leave them
.param plate_cmi = {level(0.92, 0.96, 0.89)} plate_out = {level(1.52, 1.53, 1.55)}
.param top_float = {level(0.14, 0.13, 0.59)} bottom_float = {level(0.40, 0.70, 1.10)}
.nodeset v(xarray.t1p)={c1ts + c12tc > 0 ? plate_cmi : top_float} v(xarray.t1n)={c1ts + c12tc > 0 ? plate_cmi : top_float}
.nodeset v(xarray.t2p)={c2ts + c12tc > 0 ? plate_cmi : top_float} v(xarray.t2n)={c2ts + c12tc > 0 ? plate_cmi : top_float}
.nodeset v(xarray.t3p)={c34ts + c34tc > 0 ? plate_cmi : top_float} v(xarray.t3n)={c34ts + c34tc > 0 ? plate_cmi : top_float}
.nodeset v(xarray.t4p)={c34ts + c34tc > 0 ? plate_cmi : top_float} v(xarray.t4n)={c34ts + c34tc > 0 ? plate_cmi : top_float}
.nodeset v(xarray.t7p)={c78ts + c78tc > 0 ? plate_cmi : top_float} v(xarray.t7n)={c78ts + c78tc > 0 ? plate_cmi : top_float}
.nodeset v(xarray.t8p)={c78ts + c78tc > 0 ? plate_cmi : top_float} v(xarray.t8n)={c78ts + c78tc > 0 ? plate_cmi : top_float}
.nodeset v(xarray.b1p)={trk + c1z > 0 ? 1.5 : bottom_float} v(xarray.b1n)={trk + c1z > 0 ? 1.5 : bottom_float}
.nodeset v(xarray.b2p)={c2o > 0 ? plate_out : trk + c2z > 0 ? 1.5 : bottom_float} v(xarray.b2n)={c2o > 0 ? plate_out : trk + c2z > 0 ? 1.5 : bottom_float}
.nodeset v(xarray.b3p)={c3o > 0 ? plate_out : trk + c3z > 0 ? 1.5 : bottom_float} v(xarray.b3n)={c3o > 0 ? plate_out : trk + c3z > 0 ? 1.5 : bottom_float}
.nodeset v(xarray.b4p)={c4o > 0 ? plate_out : trk > 0 ? 1.5 : bottom_float} v(xarray.b4n)={c4o > 0 ? plate_out : trk > 0 ? 1.5 : bottom_float}
.nodeset v(xarray.b7p)={c7o > 0 ? plate_out : c7z > 0 ? 1.5 : bottom_float} v(xarray.b7n)={c7o > 0 ? plate_out : c7z > 0 ? 1.5 : bottom_float}
.nodeset v(xarray.b8p)={c8o > 0 ? plate_out : bottom_float} v(xarray.b8n)={c8o > 0 ? plate_out : bottom_float}

* comparators, strobe low: latch on one side, internal nodes precharged
.nodeset v(xcmp_high.q)=0 v(xcmp_low.q)=0 v(xcmp_fhigh.q)=0 v(xcmp_fmid.q)=0 v(xcmp_flow.q)=0
.nodeset v(xcmp_high.qb)={vdd} v(xcmp_low.qb)={vdd} v(xcmp_fhigh.qb)={vdd} v(xcmp_fmid.qb)={vdd} v(xcmp_flow.qb)={vdd}
.nodeset v(xcmp_high.da)={vdd} v(xcmp_low.da)={vdd} v(xcmp_fhigh.da)={vdd} v(xcmp_fmid.da)={vdd} v(xcmp_flow.da)={vdd}
.nodeset v(xcmp_high.db)={vdd} v(xcmp_low.db)={vdd} v(xcmp_fhigh.db)={vdd} v(xcmp_fmid.db)={vdd} v(xcmp_flow.db)={vdd}
.nodeset v(xcmp_high.outa)={vdd} v(xcmp_low.outa)={vdd} v(xcmp_fhigh.outa)={vdd} v(xcmp_fmid.outa)={vdd} v(xcmp_flow.outa)={vdd}
.nodeset v(xcmp_high.outb)={vdd} v(xcmp_low.outb)={vdd} v(xcmp_fhigh.outb)={vdd} v(xcmp_fmid.outb)={vdd} v(xcmp_flow.outb)={vdd}
.nodeset v(xcmp_high.rm)={vdd} v(xcmp_low.rm)={vdd} v(xcmp_fhigh.rm)={vdd} v(xcmp_fmid.rm)={vdd} v(xcmp_flow.rm)={vdd}
.nodeset v(xcmp_high.sm)={vdd} v(xcmp_low.sm)={vdd} v(xcmp_fhigh.sm)={vdd} v(xcmp_fmid.sm)={vdd} v(xcmp_flow.sm)={vdd}
.nodeset v(xcmp_high.qd)={vdd} v(xcmp_low.qd)={vdd} v(xcmp_fhigh.qd)={vdd} v(xcmp_fmid.qd)={vdd} v(xcmp_flow.qd)={vdd}
.nodeset v(xcmp_high.sa)=0 v(xcmp_low.sa)=0 v(xcmp_fhigh.sa)=0 v(xcmp_fmid.sa)=0 v(xcmp_flow.sa)=0
.nodeset v(xcmp_high.sb)=0 v(xcmp_low.sb)=0 v(xcmp_fhigh.sb)=0 v(xcmp_fmid.sb)=0 v(xcmp_flow.sb)=0
.ends

* The sequencer holds each cmfb phase for a whole slot, phase a in the even slots and phase b in the
* odd ones, so slots 0 and 2 run only in phase a, slot 1 only in phase b, and the slot 3 to 7 and 8 to
* 9 networks in both.

* slot 0, first half: C1 to C4 track the input with their top plates and the summing nodes at
* vcmi, outputs shorted by the reset switch, C7 and C8 floating
xs0a slotnet c1ts=1 c2ts=1 c34ts=1 c12tc=1 c34tc=1 trk=1 rst=1 pha=1

* slot 1: C2, C3, C4 feedback, C1 to the dac bus, held at vcm (D1 = 0)
xs1b slotnet c1ts=1 c2ts=1 c34ts=1 c2o=1 c3o=1 c4o=1 c1z=1 res=1 pha=0

* slot 2: C3, C4 feedback, C2 to the dac, C1 off
xs2a slotnet c2ts=1 c34ts=1 c3o=1 c4o=1 c2z=1 res=1 pha=1

* slots 3 to 7 (slot 3 shown): C4 feedback, C3 to the dac, C7 and C8 sample the output
xs37a slotnet c34ts=1 c78tc=1 c4o=1 c7o=1 c8o=1 c3z=1 res=1 pha=1
xs37b slotnet c34ts=1 c78tc=1 c4o=1 c7o=1 c8o=1 c3z=1 res=1 pha=0

* slots 8 and 9: C8 feedback, C7 to the dac, C1 to C4 track the input
xs89a slotnet c78ts=1 c12tc=1 c34tc=1 trk=1 c8o=1 c7z=1 pha=1
xs89b slotnet c78ts=1 c12tc=1 c34tc=1 trk=1 c8o=1 c7z=1 pha=0

* the unused capacitor plates of each slot see only off switches, and Newton does not settle them
* on junction leakage alone; 100 G on every node gives them a dc level
.option rshunt=1e11

* sparse 1.3 took three times as long to load and factor the networks
.option klu

* Newton reaches the floating plates slowly at the slow corners; below 400 iterations it gave up
* there and fell back on gmin stepping, which costs fifty times as much
.option itl1=400

.include benches/ota_loop_measure.inc
.end
