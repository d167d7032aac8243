model_settling: residue time constants of slots 1 and 3 and the ota slew rate, for the converter model

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/ota.spice

* supplies, references and bias
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vrefp refp_src 0 2.0
rrefp refp_src vrefp 50
vrefn refn_src 0 1.0
rrefn refn_src vrefn 50
vcm cm_src 0 1.5
rcm cm_src vcm 50
ibias avdd ibias 10u
rbias avdd ibias 10meg
xdrp1 vrefp 0 cap_cmim w=30u l=30u
xdrp2 vrefp 0 cap_cmim w=30u l=30u
xdrn1 vrefn 0 cap_cmim w=30u l=30u
xdrn2 vrefn 0 cap_cmim w=30u l=30u
xdcm1 vcm 0 cap_cmim w=30u l=30u
xdcm2 vcm 0 cap_cmim w=30u l=30u

* input, set before each run
vinp inp_src 0 1.5
rinp inp_src vinp 50
vinn inn_src 0 1.5
rinn inn_src vinn 50

* array, amplifier and bias wired as in adc_core, every decision at zero
xarray sump sumn outp outn vinp vinn vrefp vrefn vcm vcmi
+ c1ts c1ts_b c2ts c2ts_b c34ts c34ts_b 0 avdd c12tc c12tc_b c34tc c34tc_b c78tc c78tc_b
+ trk trk_b trk trk_b c2o c2o_b c3o c3o_b c4o c4o_b c7o c7o_b c8o c8o_b
+ 0 avdd dacz dacz_b 0 avdd c1d c1d_b c2d c2d_b c3d c3d_b 0 avdd rst rst_b avdd 0 mdac_array
xota sumn sump outp outn vcm cma cma_b cmb cmb_b vbn vcn vbp vcp vrn vrp avdd 0 ota
xbias ibias vcmi vbn vcn vbp vcp vrn vrp avdd 0 bias

* next stage: sub-adc mux and comparators, strobes low
xmuxip vinp subp sub sub_b avdd 0 tgate
xmuxin vinn subn sub sub_b avdd 0 tgate
xmuxrp outp subp c4o c4o_b avdd 0 tgate
xmuxrn outn subn c4o c4o_b avdd 0 tgate
xcmp_high subp subn vrefp vrefn 0 sub_high avdd 0 comparator ratio=0.25
xcmp_low subp subn vrefn vrefp 0 sub_low avdd 0 comparator ratio=0.25
xcmp_fhigh outp outn vrefp vrefn 0 flash_high avdd 0 comparator ratio=0.5
xcmp_fmid outp outn vcm vcm 0 flash_mid avdd 0 comparator ratio=0.5
xcmp_flow outp outn vrefn vrefp 0 flash_low avdd 0 comparator ratio=0.5
cwsubp subp 0 50f
cwsubn subn 0 50f

* switch gates for slots 0 to 3, with the drivers' tt delays as in the stage_gain bench
.subckt gate on on_b
bon_b on_b 0 v = {vdd} - v(on)
.ends
.param v = {vdd}
vcma cma 0 pwl(0 {v} 101n {v} 102n 0 204.8n 0 205.8n {v} 301n {v} 302n 0)
vcmb cmb 0 pwl(0 0 104.8n 0 105.8n {v} 201n {v} 202n 0 304.8n 0 305.8n {v})
vsub sub 0 pwl(0 {v} 101n {v} 102n 0)
vrst rst 0 pwl(0 {v} 107.5n {v} 108.5n 0)
vc1ts c1ts 0 pwl(0 {v} 201n {v} 202n 0)
vc2ts c2ts 0 pwl(0 {v} 301n {v} 302n 0)
vc34ts c34ts 0 {v}
vc12tc c12tc 0 pwl(0 {v} 51n {v} 52n 0)
vc34tc c34tc 0 pwl(0 {v} 51n {v} 52n 0)
vc78tc c78tc 0 pwl(0 {v} 3n {v} 4n 0 304.8n 0 305.8n {v})
vtrk trk 0 pwl(0 {v} 52n {v} 53n 0)
vc2o c2o 0 pwl(0 0 105.3n 0 106.3n {v} 202n {v} 203n 0)
vc3o c3o 0 pwl(0 0 105.3n 0 106.3n {v} 302n {v} 303n 0)
vc4o c4o 0 pwl(0 0 105.3n 0 106.3n {v})
vc7o c7o 0 pwl(0 {v} 4n {v} 5n 0 305.3n 0 306.3n {v})
vc8o c8o 0 pwl(0 {v} 4n {v} 5n 0 305.3n 0 306.3n {v})
vdacz dacz 0 pwl(0 {v} 4n {v} 5n 0 105.3n 0 106.3n {v})
vc1d c1d 0 pwl(0 0 105.3n 0 106.3n {v} 202n {v} 203n 0)
vc2d c2d 0 pwl(0 0 205.3n 0 206.3n {v} 302n {v} 303n 0)
vc3d c3d 0 pwl(0 0 305.3n 0 306.3n {v})
xg1 cma cma_b gate
xg2 cmb cmb_b gate
xg3 sub sub_b gate
xg4 rst rst_b gate
xg5 c1ts c1ts_b gate
xg6 c2ts c2ts_b gate
xg7 c34ts c34ts_b gate
xg8 c12tc c12tc_b gate
xg9 c34tc c34tc_b gate
xg10 c78tc c78tc_b gate
xg11 trk trk_b gate
xg12 c2o c2o_b gate
xg13 c3o c3o_b gate
xg14 c4o c4o_b gate
xg15 c7o c7o_b gate
xg16 c8o c8o_b gate
xg17 dacz dacz_b gate
xg18 c1d c1d_b gate
xg19 c2d c2d_b gate
xg20 c3d c3d_b gate

* the sc-cmfb node has no dc path, so it and the outputs start where the cmfb holds them
.ic v(xota.vcmfb)=0.86 v(outp)=1.5 v(outn)=1.5
.ic v(xcmp_high.q)=0 v(xcmp_high.qb)={vdd} v(xcmp_low.q)=0 v(xcmp_low.qb)={vdd}
.ic v(xcmp_fhigh.q)=0 v(xcmp_fhigh.qb)={vdd} v(xcmp_fmid.q)=0 v(xcmp_fmid.qb)={vdd}
.ic v(xcmp_flow.q)=0 v(xcmp_flow.qb)={vdd}
.options method=gear
.save v(outp) v(outn)

.control
option reltol=1e-3
set numdgt=10
echo "* model_settling readings" > model_settling.txt

* small steps, 25 mv in and residues of 50, 100 and 200 mv in slots 1 to 3
* Each time constant is read from the last times that the error falls through 10 % and 1 % of the
* slot's step.
alter vinp dc = 1.5125
alter vinn dc = 1.4875
tran 1n 400n 0 0.5n
let residue = v(outp) - v(outn)
foreach slot 1 3
  let begin = $slot*100e-9
  let finish = begin + 100e-9
  meas tran start_$slot find residue at=$&begin
  meas tran end_$slot find residue at=$&finish
  let error = abs((residue - end_$slot)/(end_$slot - start_$slot))
  meas tran fall10_$slot when error=0.1 fall=last from=$&begin to=$&finish
  meas tran fall1_$slot when error=0.01 fall=last from=$&begin to=$&finish
  let ota_tau_$slot = (fall1_$slot - fall10_$slot)/ln(10)
  print start_$slot end_$slot ota_tau_$slot >> model_settling.txt
end

* large step, 0.46 v in and 0.92 v of residue in slot 1
* The slope is read between the last crossings of 20 % and 50 % of the step, after the jump that the
* feedback capacitors bring when they close onto the outputs.
alter vinp dc = 1.73
alter vinn dc = 1.27
tran 1n 200n 0 0.5n
let residue = v(outp) - v(outn)
meas tran large_start find residue at=100e-9
meas tran large_end find residue at=200e-9
let progress = (residue - large_start)/(large_end - large_start)
meas tran rise20 when progress=0.2 rise=last from=100e-9 to=200e-9
meas tran rise50 when progress=0.5 rise=last from=100e-9 to=200e-9
let ota_slew = 0.3*abs(large_end - large_start)/(rise50 - rise20)
print large_start large_end ota_slew >> model_settling.txt
.endc
.end
