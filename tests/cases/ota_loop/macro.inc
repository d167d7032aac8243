* Macro of one slot network with closed-form loop gains, its probe block inside:
*   t  = gm zo h1 k, zo = rout || 1/(s (cout + cser + cc)), h1 = 1/(1 + s/(2 pi p2)),
*        k = cf/(cf + cs + cin), cser = cf (cs + cin)/(cf + cs + cin)
*   tc = gmc hc zc cc/(cc + ctg/2), zc = rout || 1/(s (cout + cser + ccs)),
*        hc = 1/(1 + s/(2 pi pc2)), ccs = cc (ctg/2)/(cc + ctg/2)
*   gain at 100 Hz = |gm zo h1|
*   each booster pair: tb = gb zb hb differentially and gb zb hb (1 + kb) in common mode,
*        zb = rb || 1/(s (cb + cg)), hb = 1/(1 + s/(2 pi pb))
.subckt macro
+ vout=1.5 gm=2m rout=10meg cout=1p p2=200meg cf=1.8p cs=1.8p cin=0.3p gmc=1m pc2=100meg cc=0.2p ctg=0.2p
+ gbn=1m rbn=1meg cbn=50f cgn=50f pbn=2g kbn=0.5 gbp=1m rbp=1meg cbp=50f cgp=50f pbp=3g kbp=0.2
vcms vcm 0 1.5
vbns vbn 0 0.85
vcmis vcmi 0 1.0
vos vo 0 {vout}
cinp inp 0 {cin}
cinn inn 0 {cin}

* differential path: one pole before the output transconductors
e1 n1 0 inp inn 1
r1 n1 n2 1k
c1 n2 0 {1/(6.283185307*1k*p2)}
gp 0 outp n2 0 {gm/2}
gn 0 outn n2 0 {-gm/2}

* common-mode path from the tail gate
e2 m1 0 tg vbn 1
r2 m1 m2 1k
c2 m2 0 {1/(6.283185307*1k*pc2)}
gcp outp 0 m2 0 {gmc}
gcn outn 0 m2 0 {gmc}

rop outp vo {rout}
ron outn vo {rout}
cop outp 0 {cout}
con outn 0 {cout}
cfp outp sump {cf}
cfn outn sumn {cf}
csp sump 0 {cs}
csn sumn 0 {cs}
ccp outp cmo {cc}
ccn outn cmo {cc}
ctgc tg 0 {ctg}

* n booster pair: gate side buffered, one pole, transconductor into the booster output
bxnp xnp 0 v = v(gnp) + kbn*(v(gnp) + v(gnn))/2
bxnn xnn 0 v = v(gnn) + kbn*(v(gnp) + v(gnn))/2
rhnp xnp hnp 1k
rhnn xnn hnn 1k
chnp hnp 0 {1/(6.283185307*1k*pbn)}
chnn hnn 0 {1/(6.283185307*1k*pbn)}
gbnp bnp vo hnp 0 {gbn}
gbnn bnn vo hnn 0 {gbn}
rbnp bnp vo {rbn}
rbnn bnn vo {rbn}
cbnp bnp 0 {cbn}
cbnn bnn 0 {cbn}
cgnp gnp 0 {cgn}
cgnn gnn 0 {cgn}

* p booster pair, the same
bxpp xpp 0 v = v(gpp) + kbp*(v(gpp) + v(gpn))/2
bxpn xpn 0 v = v(gpn) + kbp*(v(gpp) + v(gpn))/2
rhpp xpp hpp 1k
rhpn xpn hpn 1k
chpp hpp 0 {1/(6.283185307*1k*pbp)}
chpn hpn 0 {1/(6.283185307*1k*pbp)}
gbpp bpp vo hpp 0 {gbp}
gbpn bpn vo hpn 0 {gbp}
rbpp bpp vo {rbp}
rbpn bpn vo {rbp}
cbpp bpp 0 {cbp}
cbpn bpn 0 {cbp}
cgpp gpp 0 {cgp}
cgpn gpn 0 {cgp}

xp sump sumn inn inp cmo tg outp outn vcmi vcm vbn bnp gnp bnn gnn bpp gpp bpn gpn probes
.ends
