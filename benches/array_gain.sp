array_gain: gain of the extracted mdac array over cycles 1 to 8, every decision at zero, no mismatch

.include $ROOT/cells/ota.spice

* the other blocks as schematics, so that the array is the only drawn cell of this bench
.include $ROOT/cells/ota_core.spice
.include $ROOT/cells/booster_n.spice
.include $ROOT/cells/booster_p.spice
.include $ROOT/cells/cmfb.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/tgate.spice

.param vcm_in = 1.5

* supplies and references
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vrefp refp_src 0 2.0
rrefp refp_src vrefp 50
vrefn refn_src 0 1.0
rrefn refn_src vrefn 50
vcm cm_src 0 {vcm_in}
rcm cm_src vcm 50
ibias avdd ibias 10u
rbias avdd ibias 10meg

* input, set before each run
vinp inp_src 0 {vcm_in}
rinp inp_src vinp 50
vinn inn_src 0 {vcm_in}
rinn inn_src vinn 50

* array, amplifier and bias wired as in adc_core
xarray sump sumn outp outn vinp vinn vrefp vrefn vcm vcmi
+ h_c1_top_sum h_c1_top_sum_b h_c2_top_sum h_c2_top_sum_b h_c34_top_sum h_c34_top_sum_b h_c78_top_sum h_c78_top_sum_b
+ h_c12_top_cmi h_c12_top_cmi_b h_c34_top_cmi h_c34_top_cmi_b h_c78_top_cmi h_c78_top_cmi_b
+ h_track h_track_b h_track h_track_b
+ h_c2_out h_c2_out_b h_c3_out h_c3_out_b h_c4_out h_c4_out_b h_c7_out h_c7_out_b h_c8_out h_c8_out_b
+ 0 avdd h_dacz h_dacz_b 0 avdd h_c1_dac h_c1_dac_b h_c2_dac h_c2_dac_b h_c3_dac h_c3_dac_b h_c7_dac h_c7_dac_b
+ h_ota_reset h_ota_reset_b avdd 0 mdac_array
xota sumn sump outp outn vcm h_cmfb_a h_cmfb_a_b h_cmfb_b h_cmfb_b_b vbn vcn vbp vcp vrn vrp avdd 0 ota
xbias ibias vcmi vbn vcn vbp vcp vrn vrp avdd 0 bias

* next stage: sub-adc mux and comparators, strobes held low
xmuxip vinp subp h_sub_input h_sub_input_b avdd 0 tgate
xmuxin vinn subn h_sub_input h_sub_input_b avdd 0 tgate
xmuxrp outp subp h_c4_out h_c4_out_b avdd 0 tgate
xmuxrn outn subn h_c4_out h_c4_out_b avdd 0 tgate
xcmp_high subp subn vrefp vrefn 0 sub_high avdd 0 comparator ratio=0.25
xcmp_low subp subn vrefn vrefp 0 sub_low avdd 0 comparator ratio=0.25
xcmp_fhigh outp outn vrefp vrefn 0 flash_high avdd 0 comparator ratio=0.5
xcmp_fmid outp outn vcm vcm 0 flash_mid avdd 0 comparator ratio=0.5
xcmp_flow outp outn vrefn vrefp 0 flash_low avdd 0 comparator ratio=0.5
cwsubp subp 0 50f
cwsubn subn 0 50f

* reference decoupling of adc_core
xdrp1 vrefp 0 cap_cmim w=30u l=30u
xdrp2 vrefp 0 cap_cmim w=30u l=30u
xdrn1 vrefn 0 cap_cmim w=30u l=30u
xdrn2 vrefn 0 cap_cmim w=30u l=30u
xdcm1 vcm 0 cap_cmim w=30u l=30u
xdcm2 vcm 0 cap_cmim w=30u l=30u

* switch gates
* One conversion: slot 0 from 0 to 100 ns with the sampling edge at 50 ns, slots 1 to 8 after it,
* the dac bus at vcm throughout. The drivers are left out, and their tt delays are kept: after a
* slot edge the top-plate switches open at 1.5 ns and the bottom-plate switches at 2.5 ns, both
* close at 5.3 to 5.8 ns, and the ota reset opens at 8.0 ns. c7, c8 and the dac bus are held at
* vcmi, the outputs and vcm until 2 ns, so that they start from a defined charge.
vcmfb_a g_cmfb_a 0 pwl(0n {vdd} 101n {vdd} 102n 0 204.8n 0 205.8n {vdd} 301n {vdd} 302n 0 404.8n 0
+ 405.8n {vdd} 501n {vdd} 502n 0 604.8n 0 605.8n {vdd} 701n {vdd} 702n 0 804.8n 0 805.8n {vdd})
rcmfb_a g_cmfb_a h_cmfb_a 50
vcmfb_a_b g_cmfb_a_b 0 pwl(0n 0 101n 0 102n {vdd} 204.8n {vdd} 205.8n 0 301n 0 302n {vdd} 404.8n
+ {vdd} 405.8n 0 501n 0 502n {vdd} 604.8n {vdd} 605.8n 0 701n 0 702n {vdd} 804.8n {vdd} 805.8n 0)
rcmfb_a_b g_cmfb_a_b h_cmfb_a_b 50
vcmfb_b g_cmfb_b 0 pwl(0n 0 104.8n 0 105.8n {vdd} 201n {vdd} 202n 0 304.8n 0 305.8n {vdd} 401n
+ {vdd} 402n 0 504.8n 0 505.8n {vdd} 601n {vdd} 602n 0 704.8n 0 705.8n {vdd} 801n {vdd} 802n 0)
rcmfb_b g_cmfb_b h_cmfb_b 50
vcmfb_b_b g_cmfb_b_b 0 pwl(0n {vdd} 104.8n {vdd} 105.8n 0 201n 0 202n {vdd} 304.8n {vdd} 305.8n 0
+ 401n 0 402n {vdd} 504.8n {vdd} 505.8n 0 601n 0 602n {vdd} 704.8n {vdd} 705.8n 0 801n 0
+ 802n {vdd})
rcmfb_b_b g_cmfb_b_b h_cmfb_b_b 50
vsub_input g_sub_input 0 pwl(0n {vdd} 101n {vdd} 102n 0 804.8n 0 805.8n {vdd})
rsub_input g_sub_input h_sub_input 50
vsub_input_b g_sub_input_b 0 pwl(0n 0 101n 0 102n {vdd} 804.8n {vdd} 805.8n 0)
rsub_input_b g_sub_input_b h_sub_input_b 50
vota_reset g_ota_reset 0 pwl(0n {vdd} 107.5n {vdd} 108.5n 0)
rota_reset g_ota_reset h_ota_reset 50
vota_reset_b g_ota_reset_b 0 pwl(0n 0 107.5n 0 108.5n {vdd})
rota_reset_b g_ota_reset_b h_ota_reset_b 50
vc1_top_sum g_c1_top_sum 0 pwl(0n {vdd} 201n {vdd} 202n 0)
rc1_top_sum g_c1_top_sum h_c1_top_sum 50
vc1_top_sum_b g_c1_top_sum_b 0 pwl(0n 0 201n 0 202n {vdd})
rc1_top_sum_b g_c1_top_sum_b h_c1_top_sum_b 50
vc2_top_sum g_c2_top_sum 0 pwl(0n {vdd} 301n {vdd} 302n 0)
rc2_top_sum g_c2_top_sum h_c2_top_sum 50
vc2_top_sum_b g_c2_top_sum_b 0 pwl(0n 0 301n 0 302n {vdd})
rc2_top_sum_b g_c2_top_sum_b h_c2_top_sum_b 50
vc34_top_sum g_c34_top_sum 0 pwl(0n {vdd} 401n {vdd} 402n 0 504.8n 0 505.8n {vdd} 601n {vdd} 602n
+ 0 704.8n 0 705.8n {vdd} 801n {vdd} 802n 0)
rc34_top_sum g_c34_top_sum h_c34_top_sum 50
vc34_top_sum_b g_c34_top_sum_b 0 pwl(0n 0 401n 0 402n {vdd} 504.8n {vdd} 505.8n 0 601n 0 602n
+ {vdd} 704.8n {vdd} 705.8n 0 801n 0 802n {vdd})
rc34_top_sum_b g_c34_top_sum_b h_c34_top_sum_b 50
vc78_top_sum g_c78_top_sum 0 pwl(0n 0 404.8n 0 405.8n {vdd} 501n {vdd} 502n 0 604.8n 0 605.8n
+ {vdd} 701n {vdd} 702n 0 804.8n 0 805.8n {vdd})
rc78_top_sum g_c78_top_sum h_c78_top_sum 50
vc78_top_sum_b g_c78_top_sum_b 0 pwl(0n {vdd} 404.8n {vdd} 405.8n 0 501n 0 502n {vdd} 604.8n
+ {vdd} 605.8n 0 701n 0 702n {vdd} 804.8n {vdd} 805.8n 0)
rc78_top_sum_b g_c78_top_sum_b h_c78_top_sum_b 50
vc12_top_cmi g_c12_top_cmi 0 pwl(0n {vdd} 51n {vdd} 52n 0 754.8n 0 755.8n {vdd})
rc12_top_cmi g_c12_top_cmi h_c12_top_cmi 50
vc12_top_cmi_b g_c12_top_cmi_b 0 pwl(0n 0 51n 0 52n {vdd} 754.8n {vdd} 755.8n 0)
rc12_top_cmi_b g_c12_top_cmi_b h_c12_top_cmi_b 50
vc34_top_cmi g_c34_top_cmi 0 pwl(0n {vdd} 51n {vdd} 52n 0 404.8n 0 405.8n {vdd} 501n {vdd} 502n 0
+ 604.8n 0 605.8n {vdd} 701n {vdd} 702n 0 804.8n 0 805.8n {vdd})
rc34_top_cmi g_c34_top_cmi h_c34_top_cmi 50
vc34_top_cmi_b g_c34_top_cmi_b 0 pwl(0n 0 51n 0 52n {vdd} 404.8n {vdd} 405.8n 0 501n 0 502n {vdd}
+ 604.8n {vdd} 605.8n 0 701n 0 702n {vdd} 804.8n {vdd} 805.8n 0)
rc34_top_cmi_b g_c34_top_cmi_b h_c34_top_cmi_b 50
vc78_top_cmi g_c78_top_cmi 0 pwl(0n {vdd} 3n {vdd} 4n 0 304.8n 0 305.8n {vdd} 401n {vdd} 402n 0
+ 504.8n 0 505.8n {vdd} 601n {vdd} 602n 0 704.8n 0 705.8n {vdd} 801n {vdd} 802n 0)
rc78_top_cmi g_c78_top_cmi h_c78_top_cmi 50
vc78_top_cmi_b g_c78_top_cmi_b 0 pwl(0n 0 3n 0 4n {vdd} 304.8n {vdd} 305.8n 0 401n 0 402n {vdd}
+ 504.8n {vdd} 505.8n 0 601n 0 602n {vdd} 704.8n {vdd} 705.8n 0 801n 0 802n {vdd})
rc78_top_cmi_b g_c78_top_cmi_b h_c78_top_cmi_b 50
vtrack g_track 0 pwl(0n {vdd} 52n {vdd} 53n 0 805.3n 0 806.3n {vdd})
rtrack g_track h_track 50
vtrack_b g_track_b 0 pwl(0n 0 52n 0 53n {vdd} 805.3n {vdd} 806.3n 0)
rtrack_b g_track_b h_track_b 50
vc2_out g_c2_out 0 pwl(0n 0 105.3n 0 106.3n {vdd} 202n {vdd} 203n 0)
rc2_out g_c2_out h_c2_out 50
vc2_out_b g_c2_out_b 0 pwl(0n {vdd} 105.3n {vdd} 106.3n 0 202n 0 203n {vdd})
rc2_out_b g_c2_out_b h_c2_out_b 50
vc3_out g_c3_out 0 pwl(0n 0 105.3n 0 106.3n {vdd} 302n {vdd} 303n 0 405.3n 0 406.3n {vdd} 502n
+ {vdd} 503n 0 605.3n 0 606.3n {vdd} 702n {vdd} 703n 0)
rc3_out g_c3_out h_c3_out 50
vc3_out_b g_c3_out_b 0 pwl(0n {vdd} 105.3n {vdd} 106.3n 0 302n 0 303n {vdd} 405.3n {vdd} 406.3n 0
+ 502n 0 503n {vdd} 605.3n {vdd} 606.3n 0 702n 0 703n {vdd})
rc3_out_b g_c3_out_b h_c3_out_b 50
vc4_out g_c4_out 0 pwl(0n 0 105.3n 0 106.3n {vdd} 802n {vdd} 803n 0)
rc4_out g_c4_out h_c4_out 50
vc4_out_b g_c4_out_b 0 pwl(0n {vdd} 105.3n {vdd} 106.3n 0 802n 0 803n {vdd})
rc4_out_b g_c4_out_b h_c4_out_b 50
vc7_out g_c7_out 0 pwl(0n {vdd} 4n {vdd} 5n 0 305.3n 0 306.3n {vdd} 402n {vdd} 403n 0 505.3n 0
+ 506.3n {vdd} 602n {vdd} 603n 0 705.3n 0 706.3n {vdd} 802n {vdd} 803n 0)
rc7_out g_c7_out h_c7_out 50
vc7_out_b g_c7_out_b 0 pwl(0n 0 4n 0 5n {vdd} 305.3n {vdd} 306.3n 0 402n 0 403n {vdd} 505.3n
+ {vdd} 506.3n 0 602n 0 603n {vdd} 705.3n {vdd} 706.3n 0 802n 0 803n {vdd})
rc7_out_b g_c7_out_b h_c7_out_b 50
vc8_out g_c8_out 0 pwl(0n {vdd} 4n {vdd} 5n 0 305.3n 0 306.3n {vdd})
rc8_out g_c8_out h_c8_out 50
vc8_out_b g_c8_out_b 0 pwl(0n 0 4n 0 5n {vdd} 305.3n {vdd} 306.3n 0)
rc8_out_b g_c8_out_b h_c8_out_b 50
vdacz g_dacz 0 pwl(0n {vdd} 4n {vdd} 5n 0 105.3n 0 106.3n {vdd})
rdacz g_dacz h_dacz 50
vdacz_b g_dacz_b 0 pwl(0n 0 4n 0 5n {vdd} 105.3n {vdd} 106.3n 0)
rdacz_b g_dacz_b h_dacz_b 50
vc1_dac g_c1_dac 0 pwl(0n 0 105.3n 0 106.3n {vdd} 202n {vdd} 203n 0)
rc1_dac g_c1_dac h_c1_dac 50
vc1_dac_b g_c1_dac_b 0 pwl(0n {vdd} 105.3n {vdd} 106.3n 0 202n 0 203n {vdd})
rc1_dac_b g_c1_dac_b h_c1_dac_b 50
vc2_dac g_c2_dac 0 pwl(0n 0 205.3n 0 206.3n {vdd} 302n {vdd} 303n 0)
rc2_dac g_c2_dac h_c2_dac 50
vc2_dac_b g_c2_dac_b 0 pwl(0n {vdd} 205.3n {vdd} 206.3n 0 302n 0 303n {vdd})
rc2_dac_b g_c2_dac_b h_c2_dac_b 50
vc3_dac g_c3_dac 0 pwl(0n 0 305.3n 0 306.3n {vdd} 402n {vdd} 403n 0 505.3n 0 506.3n {vdd} 602n
+ {vdd} 603n 0 705.3n 0 706.3n {vdd} 802n {vdd} 803n 0)
rc3_dac g_c3_dac h_c3_dac 50
vc3_dac_b g_c3_dac_b 0 pwl(0n {vdd} 305.3n {vdd} 306.3n 0 402n 0 403n {vdd} 505.3n {vdd} 506.3n 0
+ 602n 0 603n {vdd} 705.3n {vdd} 706.3n 0 802n 0 803n {vdd})
rc3_dac_b g_c3_dac_b h_c3_dac_b 50
vc7_dac g_c7_dac 0 pwl(0n 0 405.3n 0 406.3n {vdd} 502n {vdd} 503n 0 605.3n 0 606.3n {vdd} 702n
+ {vdd} 703n 0 805.3n 0 806.3n {vdd})
rc7_dac g_c7_dac h_c7_dac 50
vc7_dac_b g_c7_dac_b 0 pwl(0n {vdd} 405.3n {vdd} 406.3n 0 502n 0 503n {vdd} 605.3n {vdd} 606.3n 0
+ 702n 0 703n {vdd} 805.3n {vdd} 806.3n 0)
rc7_dac_b g_c7_dac_b h_c7_dac_b 50

* the sc-cmfb node has no dc path, so it and the outputs start where the cmfb holds them
.ic v(xota.vcmfb)=0.86 v(outp)=1.5 v(outn)=1.5

* comparator sr latches cleared; the strobes stay low, so a latch left metastable by the operating
* point resolves later inside one long step and stops the run
.ic v(xcmp_high.q)=0 v(xcmp_high.qb)={vdd} v(xcmp_low.q)=0 v(xcmp_low.qb)={vdd}
.ic v(xcmp_fhigh.q)=0 v(xcmp_fhigh.qb)={vdd} v(xcmp_fmid.q)=0 v(xcmp_fmid.qb)={vdd}
.ic v(xcmp_flow.q)=0 v(xcmp_flow.qb)={vdd}
.options method=gear
.save v(outp) v(outn) v(vinp) v(vinn)

.control
setplot const
let vcm_in = 1.5
* The inputs lie 3 mV apart. At ss_cold the output common mode climbs to about 1.77 V by cycle 8,
* so with 4 mV that cycle's upper output sat 0.53 V from vcm, outside the measurement's window.
let spread = 3e-3
let offset = 0
set numdgt=10
echo "* stage_gain bench readings" > stage_gain.txt

* offset probe, zero input
* reltol stays at 1e-4 here: with 1e-3 the extracted array stopped with 'timestep too small' at 4.3 ns at tt
* with every decision at zero the residue of cycle 8 is 256 times the input plus the offset, so
* the two runs below are centred on minus the offset that cycle 2 shows
alter vinp dc = 1.5
alter vinn dc = 1.5
tran 5n 300.5n 0 0.5n
let residue = v(outp) - v(outn)
let n = mean(time lt 300e-9)*length(time) - 1
if n < 0 or n > length(time) - 2
  echo "the offset probe stopped early"
else
  let w = (300e-9 - time[n])/(time[n + 1] - time[n])
  let const.offset[0] = (residue[n] + (residue[n + 1] - residue[n])*w)/4
  let probe_offset = const.offset
  print probe_offset >> stage_gain.txt
end

* the two inputs, one run each from the same operating point, so that everything but the input
* cancels in the differences
* reltol 1e-5, abstol 1e-14 and vntol 1e-8 moved the figure by 0.0002 % at tt and by 0.0001 % on a
* mismatch sample; reltol 3e-4 moved single cycles by up to 0.004 %
option reltol=1e-4 abstol=1e-12 vntol=1e-6
foreach run 0 1
  if $run = 0
    set case = a
    let vp_set = vcm_in - offset/2 + spread/4
    let vn_set = vcm_in + offset/2 - spread/4
  else
    set case = b
    let vp_set = vcm_in - offset/2 - spread/4
    let vn_set = vcm_in + offset/2 + spread/4
  end
  alter vinp dc = $&vp_set
  alter vinn dc = $&vn_set
  tran 5n 900.5n 0 0.5n

  * the input at the sampling edge, then both outputs at the edge that ends each slot,
  * interpolated between the two nearest points; scripts/stage_gain.tcl takes the gains
  foreach k 0 1 2 3 4 5 6 7 8
    let edge = ($k + 1)*100e-9
    if $k = 0
      let edge = 50e-9
    end
    let n = mean(time lt edge)*length(time) - 1
    if n < 0 or n > length(time) - 2
      echo "run $case stopped before slot $k ended"
    else
      let w = (edge - time[n])/(time[n + 1] - time[n])
      if $k = 0
        let vinp_{$case} = v(vinp)[n] + (v(vinp)[n + 1] - v(vinp)[n])*w
        let vinn_{$case} = v(vinn)[n] + (v(vinn)[n + 1] - v(vinn)[n])*w
        print vinp_{$case} vinn_{$case} >> stage_gain.txt
      else
        let outp_{$case}_{$k} = v(outp)[n] + (v(outp)[n + 1] - v(outp)[n])*w
        let outn_{$case}_{$k} = v(outn)[n] + (v(outn)[n + 1] - v(outn)[n])*w
        print outp_{$case}_{$k} outn_{$case}_{$k} >> stage_gain.txt
      end
    end
  end
end
.endc
.end
