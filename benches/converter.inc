.include $ROOT/cells/ota.spice
.include $ROOT/cells/adc_core.spice

* supplies and references from zero, through 1 ohm and 50 ohm
* The supply ramps are written in 4 ns pieces. Their breakpoints restart the step control, and a
* single 100 ns piece stopped with a timestep too small where the drivers flip mid-ramp.
vavdd avdd_src 0 pwl(0 0
+ 4n {0.04*vdd} 8n {0.08*vdd} 12n {0.12*vdd} 16n {0.16*vdd} 20n {0.2*vdd} 24n {0.24*vdd} 28n {0.28*vdd}
+ 32n {0.32*vdd} 36n {0.36*vdd} 40n {0.4*vdd} 44n {0.44*vdd} 48n {0.48*vdd} 52n {0.52*vdd} 56n {0.56*vdd}
+ 60n {0.6*vdd} 64n {0.64*vdd} 68n {0.68*vdd} 72n {0.72*vdd} 76n {0.76*vdd} 80n {0.8*vdd} 84n {0.84*vdd}
+ 88n {0.88*vdd} 92n {0.92*vdd} 96n {0.96*vdd} 100n {1*vdd})
ravdd avdd_src avdd 1
vdvdd dvdd_src 0 pwl(0 0
+ 4n {0.04*dvdd} 8n {0.08*dvdd} 12n {0.12*dvdd} 16n {0.16*dvdd} 20n {0.2*dvdd} 24n {0.24*dvdd} 28n {0.28*dvdd}
+ 32n {0.32*dvdd} 36n {0.36*dvdd} 40n {0.4*dvdd} 44n {0.44*dvdd} 48n {0.48*dvdd} 52n {0.52*dvdd} 56n {0.56*dvdd}
+ 60n {0.6*dvdd} 64n {0.64*dvdd} 68n {0.68*dvdd} 72n {0.72*dvdd} 76n {0.76*dvdd} 80n {0.8*dvdd} 84n {0.84*dvdd}
+ 88n {0.88*dvdd} 92n {0.92*dvdd} 96n {0.96*dvdd} 100n {1*dvdd})
rdvdd dvdd_src dvdd 1
vrefp refp_src 0 pwl(0 0 100n 2.0)
rrefp refp_src vrefp 50
vrefn refn_src 0 pwl(0 0 100n 1.0)
rrefn refn_src vrefn 50
vcm cm_src 0 pwl(0 0 100n 1.5)
rcm cm_src vcm 50
ibias avdd ibias pwl(0 0 100n 10u)
rbias avdd ibias 10meg

* clock 10 mhz, rising edges at 50 ns + k 100 ns; reset released at 300 ns, so slot 0 starts at 350 ns
vclk clk_src 0 pulse(0 {dvdd} 50n 1n 1n 49n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 300n 0 301n {dvdd})
rrst rst_src rst_n 50

xcore vinp vinn vrefp vrefn vcm ibias
+ cmfb_a cmfb_b strobe_sub strobe_flash sub_input ota_reset_n c1_top_sum c2_top_sum c34_top_sum
+ c78_top_sum c12_top_cmi c34_top_cmi c78_top_cmi track c2_out c3_out c4_out c7_out
+ c8_out dacp dacz dacm c1_dac c2_dac c3_dac c7_dac
+ sub_high sub_low flash_high flash_mid flash_low
+ avdd dvdd 0 adc_core

.model sequencer d_cosim(simulation="$ROOT/build/cosim/adc_sequencer_cosim.so" delay=100p)
.model to_digital adc_bridge(in_low={0.3*dvdd} in_high={0.7*dvdd} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=200p t_fall=200p)

ain [clk rst_n sub_high sub_low flash_high flash_mid flash_low]
+ [clk_d rst_n_d sub_high_d sub_low_d flash_high_d flash_mid_d flash_low_d] to_digital

* sequencer and correction in verilator; vector nodes run from the top bit down
aseq [clk_d rst_n_d sub_high_d sub_low_d flash_high_d flash_mid_d flash_low_d]
+ [
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d
+ d0_d valid_d cmfb_a_d cmfb_b_d strobe_sub_d strobe_flash_d sub_input_d ota_reset_n_d c1_top_sum_d
+ c2_top_sum_d c34_top_sum_d c78_top_sum_d c12_top_cmi_d c34_top_cmi_d c78_top_cmi_d track_d c2_out_d c3_out_d
+ c4_out_d c8_out_d dacp_d dacz_d dacm_d c1_dac_d c2_dac_d c3_dac_d c7_dac_d ] sequencer

aout [
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d
+ d0_d valid_d cmfb_a_d cmfb_b_d strobe_sub_d strobe_flash_d sub_input_d ota_reset_n_d c1_top_sum_d
+ c2_top_sum_d c34_top_sum_d c78_top_sum_d c12_top_cmi_d c34_top_cmi_d c78_top_cmi_d track_d c2_out_d c3_out_d
+ c4_out_d c8_out_d dacp_d dacz_d dacm_d c1_dac_d c2_dac_d c3_dac_d c7_dac_d ]
+ [
+ q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1
+ q_d0 q_valid q_cmfb_a q_cmfb_b q_strobe_sub q_strobe_flash q_sub_input q_ota_reset_n q_c1_top_sum
+ q_c2_top_sum q_c34_top_sum q_c78_top_sum q_c12_top_cmi q_c34_top_cmi q_c78_top_cmi q_track q_c2_out q_c3_out
+ q_c4_out q_c8_out q_dacp q_dacz q_dacm q_c1_dac q_c2_dac q_c3_dac q_c7_dac ] to_analog

* kit buffers on dvdd stand in for the routed logic's output drive; every ordering delay is
* inside adc_core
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
* c7 samples the output whenever c78_top_cmi is on, so the logic has no c7_out of its own
xb_c7_out c7_out q_c78_top_cmi dvdd 0 sg13g2_buf_1

* result of conversion k, read in slot 0 of conversion k + 1
bcode code 0 v = u(v(q_d0)-dvdd/2)*1 + u(v(q_d1)-dvdd/2)*2 + u(v(q_d2)-dvdd/2)*4 + u(v(q_d3)-dvdd/2)*8
+ + u(v(q_d4)-dvdd/2)*16 + u(v(q_d5)-dvdd/2)*32 + u(v(q_d6)-dvdd/2)*64 + u(v(q_d7)-dvdd/2)*128
+ + u(v(q_d8)-dvdd/2)*256 + u(v(q_d9)-dvdd/2)*512
bvalid valid 0 v = u(v(q_valid)-dvdd/2)

* Gear damps the femtosecond node inside each cap_cmim, where trapezoidal steps stalled. A charge
* tolerance of 0.1 fC halves the steps around each clock edge and keeps the staircase codes. With
* it, Newton stalled on a resolving comparator unless abstol and vntol were relaxed to 10 pA and
* 10 uV, which is below 1 % of an LSB.
.options reltol=1e-3 method=gear klu chgtol=1e-13 abstol=1e-11 vntol=1e-5

* Every bench on this harness caps its step at 0.5 ns on its tran line. Left free, the step grows to
* about 2 ns while a strobe driver's rc node ramps and then spans the driver's trip, the strobe edge
* and both latch decisions at once. Newton fails there with nan from the device models, and the run
* ends with a timestep too small.
