settling: residue settling error of amplify slots 1 and 3, against the same slot held long

.include $ROOT/cells/ota.spice
.include $ROOT/cells/adc_core.spice

.param vcm_in = 1.5
.param vin_full = 0.96
.param vin_step = 0.8175

* supplies and references
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 1
vrefp refp_src 0 2.0
rrefp refp_src vrefp 50
vrefn refn_src 0 1.0
rrefn refn_src vrefn 50
vcm cm_src 0 {vcm_in}
rcm cm_src vcm 50
ibias avdd ibias 10u
rbias avdd ibias 10meg

* input
* 0.96 V for the first case: D1 = +1 and a residue of 0.92 V, the largest first step.
* 0.8175 V for the second: D1 = D2 = D3 = +1, residues 0.635, 0.27 and -0.46 V, so slot 3
* swings the output by 0.73 V while it charges c7 and c8 from the 0.92 V they hold.
vinp inp_src 0 pwl(0 {vcm_in + vin_full/2} 250n {vcm_in + vin_full/2} 251n {vcm_in + vin_step/2})
rinp inp_src vinp 50
vinn inn_src 0 pwl(0 {vcm_in - vin_full/2} 250n {vcm_in - vin_full/2} 251n {vcm_in - vin_step/2})
rinn inn_src vinn 50

xcore vinp vinn vrefp vrefn vcm ibias
+ cmfb_a cmfb_b strobe_sub strobe_flash sub_input ota_reset_n c1_top_sum c2_top_sum c34_top_sum
+ c78_top_sum c12_top_cmi c34_top_cmi c78_top_cmi track c2_out c3_out c4_out c7_out
+ c8_out dacp dacz dacm c1_dac c2_dac c3_dac c7_dac
+ sub_high sub_low flash_high flash_mid flash_low
+ avdd dvdd 0 adc_core

* kit buffers on dvdd, as the routed logic drives adc_core
xb_cmfb_a cmfb_a q_cmfb_a dvdd 0 sg13g2_buf_1
xb_cmfb_b cmfb_b q_cmfb_b dvdd 0 sg13g2_buf_1
xb_strobe_sub strobe_sub q_strobe_sub dvdd 0 sg13g2_buf_1
xb_strobe_flash strobe_flash q_strobe_flash dvdd 0 sg13g2_buf_1
xb_sub_input sub_input q_sub_input dvdd 0 sg13g2_buf_1
xb_ota_reset_n ota_reset_n q_ota_reset_n dvdd 0 sg13g2_buf_1
xb_c1_top_sum c1_top_sum q_c1_top_sum dvdd 0 sg13g2_buf_1
xb_c2_top_sum c2_top_sum q_c2_top_sum dvdd 0 sg13g2_buf_1
xb_c34_top_sum c34_top_sum q_c34_top_sum dvdd 0 sg13g2_buf_1
xb_c78_top_sum c78_top_sum q_c78_top_sum dvdd 0 sg13g2_buf_1
xb_c12_top_cmi c12_top_cmi q_c12_top_cmi dvdd 0 sg13g2_buf_1
xb_c34_top_cmi c34_top_cmi q_c34_top_cmi dvdd 0 sg13g2_buf_1
xb_c78_top_cmi c78_top_cmi q_c78_top_cmi dvdd 0 sg13g2_buf_1
xb_track track q_track dvdd 0 sg13g2_buf_1
xb_c2_out c2_out q_c2_out dvdd 0 sg13g2_buf_1
xb_c3_out c3_out q_c3_out dvdd 0 sg13g2_buf_1
xb_c4_out c4_out q_c4_out dvdd 0 sg13g2_buf_1
xb_c8_out c8_out q_c8_out dvdd 0 sg13g2_buf_1
xb_dacp dacp q_dacp dvdd 0 sg13g2_buf_1
xb_dacz dacz q_dacz dvdd 0 sg13g2_buf_1
xb_dacm dacm q_dacm dvdd 0 sg13g2_buf_1
xb_c1_dac c1_dac q_c1_dac dvdd 0 sg13g2_buf_1
xb_c2_dac c2_dac q_c2_dac dvdd 0 sg13g2_buf_1
xb_c3_dac c3_dac q_c3_dac dvdd 0 sg13g2_buf_1
xb_c7_dac c7_dac q_c7_dac dvdd 0 sg13g2_buf_1
xb_c7_out c7_out q_c78_top_cmi dvdd 0 sg13g2_buf_1

* logic
* The sequencer's outputs for two conversions, with the decisions set rather than taken from
* the comparators. Slot 0 runs from 0 to 100 ns and slot 1 from 100 ns, but its ending edge at
* 200 ns is withheld until 400 ns, so the residue at 200 ns is that of a normal slot and the one
* at 345 ns its settled value. At 350 ns c7 and c8 sample that residue, and the second
* conversion starts at 400 ns with slot 0; its slot 3 runs from 700 ns and is held the same way
* from 800 ns to the end. c7, c8 and the dac bus are held at vcmi, the outputs and vcm until
* 12 ns, so that they start from a defined charge; released at 2 ns, right after the operating
* point, the run stopped with a timestep too small at ff_cold.
vcmfb_a l_cmfb_a 0 pwl(0 {dvdd} 50n {dvdd} 51n 0 100n 0 101n {dvdd} 150n {dvdd} 151n 0 400n 0
+ 401n {dvdd} 450n {dvdd} 451n 0 500n 0 501n {dvdd} 550n {dvdd} 551n 0 600n 0 601n {dvdd} 650n
+ {dvdd} 651n 0 700n 0 701n {dvdd} 750n {dvdd} 751n 0)
rcmfb_a l_cmfb_a q_cmfb_a 50
vcmfb_b l_cmfb_b 0 pwl(0 0 50n 0 51n {dvdd} 100n {dvdd} 101n 0 150n 0 151n {dvdd} 400n {dvdd}
+ 401n 0 450n 0 451n {dvdd} 500n {dvdd} 501n 0 550n 0 551n {dvdd} 600n {dvdd} 601n 0 650n 0 651n
+ {dvdd} 700n {dvdd} 701n 0 750n 0 751n {dvdd})
rcmfb_b l_cmfb_b q_cmfb_b 50
vstrobe_sub l_strobe_sub 0 pwl(0 0 50n 0 51n {dvdd} 100n {dvdd} 101n 0 150n 0 151n {dvdd} 400n
+ {dvdd} 401n 0 450n 0 451n {dvdd} 500n {dvdd} 501n 0 550n 0 551n {dvdd} 600n {dvdd} 601n 0 650n
+ 0 651n {dvdd} 700n {dvdd} 701n 0 750n 0 751n {dvdd})
rstrobe_sub l_strobe_sub q_strobe_sub 50
vstrobe_flash l_strobe_flash 0 0
rstrobe_flash l_strobe_flash q_strobe_flash 50
vsub_input l_sub_input 0 pwl(0 {dvdd} 100n {dvdd} 101n 0 400n 0 401n {dvdd} 500n {dvdd} 501n 0)
rsub_input l_sub_input q_sub_input 50
vota_reset_n l_ota_reset_n 0 pwl(0 0 100n 0 101n {dvdd} 400n {dvdd} 401n 0 500n 0 501n {dvdd})
rota_reset_n l_ota_reset_n q_ota_reset_n 50
vc1_top_sum l_c1_top_sum 0 pwl(0 {dvdd} 600n {dvdd} 601n 0)
rc1_top_sum l_c1_top_sum q_c1_top_sum 50
vc2_top_sum l_c2_top_sum 0 pwl(0 {dvdd} 700n {dvdd} 701n 0)
rc2_top_sum l_c2_top_sum q_c2_top_sum 50
vc34_top_sum l_c34_top_sum 0 {dvdd}
rc34_top_sum l_c34_top_sum q_c34_top_sum 50
vc78_top_sum l_c78_top_sum 0 0
rc78_top_sum l_c78_top_sum q_c78_top_sum 50
vc12_top_cmi l_c12_top_cmi 0 pwl(0 {dvdd} 50n {dvdd} 51n 0 400n 0 401n {dvdd} 450n {dvdd} 451n 0)
rc12_top_cmi l_c12_top_cmi q_c12_top_cmi 50
vc34_top_cmi l_c34_top_cmi 0 pwl(0 {dvdd} 50n {dvdd} 51n 0 400n 0 401n {dvdd} 450n {dvdd} 451n 0)
rc34_top_cmi l_c34_top_cmi q_c34_top_cmi 50
vc78_top_cmi l_c78_top_cmi 0 pwl(0 {dvdd} 12n {dvdd} 13n 0 350n 0 351n {dvdd} 400n {dvdd} 401n 0
+ 700n 0 701n {dvdd})
rc78_top_cmi l_c78_top_cmi q_c78_top_cmi 50
vtrack l_track 0 pwl(0 {dvdd} 50n {dvdd} 51n 0 400n 0 401n {dvdd} 450n {dvdd} 451n 0)
rtrack l_track q_track 50
vc2_out l_c2_out 0 pwl(0 0 100n 0 101n {dvdd} 400n {dvdd} 401n 0 500n 0 501n {dvdd} 600n {dvdd}
+ 601n 0)
rc2_out l_c2_out q_c2_out 50
vc3_out l_c3_out 0 pwl(0 0 100n 0 101n {dvdd} 400n {dvdd} 401n 0 500n 0 501n {dvdd} 700n {dvdd}
+ 701n 0)
rc3_out l_c3_out q_c3_out 50
vc4_out l_c4_out 0 pwl(0 0 100n 0 101n {dvdd} 400n {dvdd} 401n 0 500n 0 501n {dvdd})
rc4_out l_c4_out q_c4_out 50
vc8_out l_c8_out 0 pwl(0 {dvdd} 12n {dvdd} 13n 0 350n 0 351n {dvdd} 400n {dvdd} 401n 0 700n 0 701n
+ {dvdd})
rc8_out l_c8_out q_c8_out 50
vdacp l_dacp 0 pwl(0 0 100n 0 101n {dvdd} 400n {dvdd} 401n 0 500n 0 501n {dvdd})
rdacp l_dacp q_dacp 50
vdacz l_dacz 0 pwl(0 {dvdd} 12n {dvdd} 13n 0)
rdacz l_dacz q_dacz 50
vdacm l_dacm 0 0
rdacm l_dacm q_dacm 50
vc1_dac l_c1_dac 0 pwl(0 0 100n 0 101n {dvdd} 400n {dvdd} 401n 0 500n 0 501n {dvdd} 600n {dvdd}
+ 601n 0)
rc1_dac l_c1_dac q_c1_dac 50
vc2_dac l_c2_dac 0 pwl(0 0 600n 0 601n {dvdd} 700n {dvdd} 701n 0)
rc2_dac l_c2_dac q_c2_dac 50
vc3_dac l_c3_dac 0 pwl(0 0 700n 0 701n {dvdd})
rc3_dac l_c3_dac q_c3_dac 50
vc7_dac l_c7_dac 0 0
rc7_dac l_c7_dac q_c7_dac 50

* the sc-cmfb node has no dc path, so it and the outputs start where the cmfb holds them
.ic v(xcore.xota.vcmfb)=0.86 v(xcore.outp)=1.5 v(xcore.outn)=1.5

* Without a dc path on the floating plates the operating point failed at ss_cold under gmin and
* source stepping. 1 tohm on every node moves a 10 pf plate by under 0.1 uv over the run.
.options method=gear klu rshunt=1e12
.save v(xcore.outp) v(xcore.outn)

.control
* reltol 1e-4 moved each error by under 3 uV at the residue and cost twice as much
option reltol=1e-3
tran 5n 950n
set numdgt=10
echo "* settling bench readings" > settling.txt
let stop_time = time[length(time) - 1]
print stop_time >> settling.txt

* both outputs of slots 1 and 3 at the slot start, at its normal end and twice in the hold,
* interpolated between the nearest points; scripts/settling.tcl takes the errors
let begin = vector(2)*0
let begin[0] = 100e-9
let begin[1] = 700e-9
let after = vector(4)*0
let after[1] = 100e-9
let after[2] = 170e-9
let after[3] = 245e-9
foreach c 0 1
  if $c = 0
    set slot = 1
  else
    set slot = 3
  end
  foreach m 0 1 2 3
    if $m = 0
      set moment = start
    end
    if $m = 1
      set moment = end
    end
    if $m = 2
      set moment = held_early
    end
    if $m = 3
      set moment = held
    end
    let instant = begin[$c] + after[$m]
    let n = mean(time lt instant)*length(time) - 1
    if n < 0 or n > length(time) - 2
      echo "slot $slot: the run ended before its $moment reading"
    else
      let w = (instant - time[n])/(time[n + 1] - time[n])
      let outp_{$slot}_{$moment} = v(xcore.outp)[n] + (v(xcore.outp)[n + 1] - v(xcore.outp)[n])*w
      let outn_{$slot}_{$moment} = v(xcore.outn)[n] + (v(xcore.outn)[n + 1] - v(xcore.outn)[n])*w
      print outp_{$slot}_{$moment} outn_{$slot}_{$moment} >> settling.txt
    end
  end
end
.endc
.end
