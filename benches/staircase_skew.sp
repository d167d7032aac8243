staircase_skew: 16 dc levels at code centres with every opening control late against the closing ones

.param lsb = {2.0 / 1024}
.param vcm_in = 1.5
.param vd1 = {(64 - 511.5) * lsb}
.param vd2 = {(124 - 511.5) * lsb}
.param vd3 = {(184 - 511.5) * lsb}
.param vd4 = {(244 - 511.5) * lsb}
.param vd5 = {(304 - 511.5) * lsb}
.param vd6 = {(364 - 511.5) * lsb}
.param vd7 = {(424 - 511.5) * lsb}
.param vd8 = {(484 - 511.5) * lsb}
.param vd9 = {(544 - 511.5) * lsb}
.param vd10 = {(604 - 511.5) * lsb}
.param vd11 = {(664 - 511.5) * lsb}
.param vd12 = {(724 - 511.5) * lsb}
.param vd13 = {(784 - 511.5) * lsb}
.param vd14 = {(844 - 511.5) * lsb}
.param vd15 = {(904 - 511.5) * lsb}
.param vd16 = {(964 - 511.5) * lsb}

* input: level 1 for the two lead conversions, then one level a conversion, changed in slot 5
vinp inp_src 0 pwl(
+ 0 0 100n {vcm_in+vd1/2} 2850n {vcm_in+vd1/2} 2851n {vcm_in+vd2/2}
+ 3850n {vcm_in+vd2/2} 3851n {vcm_in+vd3/2} 4850n {vcm_in+vd3/2} 4851n {vcm_in+vd4/2}
+ 5850n {vcm_in+vd4/2} 5851n {vcm_in+vd5/2} 6850n {vcm_in+vd5/2} 6851n {vcm_in+vd6/2}
+ 7850n {vcm_in+vd6/2} 7851n {vcm_in+vd7/2} 8850n {vcm_in+vd7/2} 8851n {vcm_in+vd8/2}
+ 9850n {vcm_in+vd8/2} 9851n {vcm_in+vd9/2} 10850n {vcm_in+vd9/2} 10851n {vcm_in+vd10/2}
+ 11850n {vcm_in+vd10/2} 11851n {vcm_in+vd11/2} 12850n {vcm_in+vd11/2} 12851n {vcm_in+vd12/2}
+ 13850n {vcm_in+vd12/2} 13851n {vcm_in+vd13/2} 14850n {vcm_in+vd13/2} 14851n {vcm_in+vd14/2}
+ 15850n {vcm_in+vd14/2} 15851n {vcm_in+vd15/2} 16850n {vcm_in+vd15/2} 16851n {vcm_in+vd16/2} )
rinp inp_src vinp 50
vinn inn_src 0 pwl(
+ 0 0 100n {vcm_in-vd1/2} 2850n {vcm_in-vd1/2} 2851n {vcm_in-vd2/2}
+ 3850n {vcm_in-vd2/2} 3851n {vcm_in-vd3/2} 4850n {vcm_in-vd3/2} 4851n {vcm_in-vd4/2}
+ 5850n {vcm_in-vd4/2} 5851n {vcm_in-vd5/2} 6850n {vcm_in-vd5/2} 6851n {vcm_in-vd6/2}
+ 7850n {vcm_in-vd6/2} 7851n {vcm_in-vd7/2} 8850n {vcm_in-vd7/2} 8851n {vcm_in-vd8/2}
+ 9850n {vcm_in-vd8/2} 9851n {vcm_in-vd9/2} 10850n {vcm_in-vd9/2} 10851n {vcm_in-vd10/2}
+ 11850n {vcm_in-vd10/2} 11851n {vcm_in-vd11/2} 12850n {vcm_in-vd11/2} 12851n {vcm_in-vd12/2}
+ 13850n {vcm_in-vd12/2} 13851n {vcm_in-vd13/2} 14850n {vcm_in-vd13/2} 14851n {vcm_in-vd14/2}
+ 15850n {vcm_in-vd14/2} 15851n {vcm_in-vd15/2} 16850n {vcm_in-vd15/2} 16851n {vcm_in-vd16/2} )
rinn inn_src vinn 50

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

* skewed logic outputs
* Every control opens late against every closing: each one's falling edge waits for an RC copy of
* itself at an or2 gate, and its rising edge does not. The top-plate controls get the longer RC, so
* a top plate also opens after a bottom plate on the same edge; the deck prints both skews. The
* strobes and the reset keep the plain buffer, which leaves the reset pair without skew.
.param skew_top = 25u
.param skew_bottom = 10u

* plain outputs
xb_strobe_sub strobe_sub q_strobe_sub dvdd 0 sg13g2_buf_1
xb_strobe_flash strobe_flash q_strobe_flash dvdd 0 sg13g2_buf_1
xb_ota_reset_n ota_reset_n q_ota_reset_n dvdd 0 sg13g2_buf_1

* top-plate controls, 1.0 ns late opening
xb_cmfb_a cmfb_a_d q_cmfb_a dvdd 0 sg13g2_buf_1
xr_cmfb_a cmfb_a_d cmfb_a_rc 0 rppd w=0.5u l={skew_top}
xc_cmfb_a cmfb_a_rc 0 cap_cmim w=7u l=7u
xo_cmfb_a cmfb_a q_cmfb_a cmfb_a_rc dvdd 0 sg13g2_or2_1
xb_cmfb_b cmfb_b_d q_cmfb_b dvdd 0 sg13g2_buf_1
xr_cmfb_b cmfb_b_d cmfb_b_rc 0 rppd w=0.5u l={skew_top}
xc_cmfb_b cmfb_b_rc 0 cap_cmim w=7u l=7u
xo_cmfb_b cmfb_b q_cmfb_b cmfb_b_rc dvdd 0 sg13g2_or2_1
xb_sub_input sub_input_d q_sub_input dvdd 0 sg13g2_buf_1
xr_sub_input sub_input_d sub_input_rc 0 rppd w=0.5u l={skew_top}
xc_sub_input sub_input_rc 0 cap_cmim w=7u l=7u
xo_sub_input sub_input q_sub_input sub_input_rc dvdd 0 sg13g2_or2_1
xb_c1_top_sum c1_top_sum_d q_c1_top_sum dvdd 0 sg13g2_buf_1
xr_c1_top_sum c1_top_sum_d c1_top_sum_rc 0 rppd w=0.5u l={skew_top}
xc_c1_top_sum c1_top_sum_rc 0 cap_cmim w=7u l=7u
xo_c1_top_sum c1_top_sum q_c1_top_sum c1_top_sum_rc dvdd 0 sg13g2_or2_1
xb_c2_top_sum c2_top_sum_d q_c2_top_sum dvdd 0 sg13g2_buf_1
xr_c2_top_sum c2_top_sum_d c2_top_sum_rc 0 rppd w=0.5u l={skew_top}
xc_c2_top_sum c2_top_sum_rc 0 cap_cmim w=7u l=7u
xo_c2_top_sum c2_top_sum q_c2_top_sum c2_top_sum_rc dvdd 0 sg13g2_or2_1
xb_c34_top_sum c34_top_sum_d q_c34_top_sum dvdd 0 sg13g2_buf_1
xr_c34_top_sum c34_top_sum_d c34_top_sum_rc 0 rppd w=0.5u l={skew_top}
xc_c34_top_sum c34_top_sum_rc 0 cap_cmim w=7u l=7u
xo_c34_top_sum c34_top_sum q_c34_top_sum c34_top_sum_rc dvdd 0 sg13g2_or2_1
xb_c78_top_sum c78_top_sum_d q_c78_top_sum dvdd 0 sg13g2_buf_1
xr_c78_top_sum c78_top_sum_d c78_top_sum_rc 0 rppd w=0.5u l={skew_top}
xc_c78_top_sum c78_top_sum_rc 0 cap_cmim w=7u l=7u
xo_c78_top_sum c78_top_sum q_c78_top_sum c78_top_sum_rc dvdd 0 sg13g2_or2_1
xb_c12_top_cmi c12_top_cmi_d q_c12_top_cmi dvdd 0 sg13g2_buf_1
xr_c12_top_cmi c12_top_cmi_d c12_top_cmi_rc 0 rppd w=0.5u l={skew_top}
xc_c12_top_cmi c12_top_cmi_rc 0 cap_cmim w=7u l=7u
xo_c12_top_cmi c12_top_cmi q_c12_top_cmi c12_top_cmi_rc dvdd 0 sg13g2_or2_1
xb_c34_top_cmi c34_top_cmi_d q_c34_top_cmi dvdd 0 sg13g2_buf_1
xr_c34_top_cmi c34_top_cmi_d c34_top_cmi_rc 0 rppd w=0.5u l={skew_top}
xc_c34_top_cmi c34_top_cmi_rc 0 cap_cmim w=7u l=7u
xo_c34_top_cmi c34_top_cmi q_c34_top_cmi c34_top_cmi_rc dvdd 0 sg13g2_or2_1
xb_c78_top_cmi c78_top_cmi_d q_c78_top_cmi dvdd 0 sg13g2_buf_1
xr_c78_top_cmi c78_top_cmi_d c78_top_cmi_rc 0 rppd w=0.5u l={skew_top}
xc_c78_top_cmi c78_top_cmi_rc 0 cap_cmim w=7u l=7u
xo_c78_top_cmi c78_top_cmi q_c78_top_cmi c78_top_cmi_rc dvdd 0 sg13g2_or2_1

* bottom-plate controls, 0.5 ns late opening
xb_track track_d q_track dvdd 0 sg13g2_buf_1
xr_track track_d track_rc 0 rppd w=0.5u l={skew_bottom}
xc_track track_rc 0 cap_cmim w=7u l=7u
xo_track track q_track track_rc dvdd 0 sg13g2_or2_1
xb_c2_out c2_out_d q_c2_out dvdd 0 sg13g2_buf_1
xr_c2_out c2_out_d c2_out_rc 0 rppd w=0.5u l={skew_bottom}
xc_c2_out c2_out_rc 0 cap_cmim w=7u l=7u
xo_c2_out c2_out q_c2_out c2_out_rc dvdd 0 sg13g2_or2_1
xb_c3_out c3_out_d q_c3_out dvdd 0 sg13g2_buf_1
xr_c3_out c3_out_d c3_out_rc 0 rppd w=0.5u l={skew_bottom}
xc_c3_out c3_out_rc 0 cap_cmim w=7u l=7u
xo_c3_out c3_out q_c3_out c3_out_rc dvdd 0 sg13g2_or2_1
xb_c4_out c4_out_d q_c4_out dvdd 0 sg13g2_buf_1
xr_c4_out c4_out_d c4_out_rc 0 rppd w=0.5u l={skew_bottom}
xc_c4_out c4_out_rc 0 cap_cmim w=7u l=7u
xo_c4_out c4_out q_c4_out c4_out_rc dvdd 0 sg13g2_or2_1
xb_c8_out c8_out_d q_c8_out dvdd 0 sg13g2_buf_1
xr_c8_out c8_out_d c8_out_rc 0 rppd w=0.5u l={skew_bottom}
xc_c8_out c8_out_rc 0 cap_cmim w=7u l=7u
xo_c8_out c8_out q_c8_out c8_out_rc dvdd 0 sg13g2_or2_1
xb_dacp dacp_d q_dacp dvdd 0 sg13g2_buf_1
xr_dacp dacp_d dacp_rc 0 rppd w=0.5u l={skew_bottom}
xc_dacp dacp_rc 0 cap_cmim w=7u l=7u
xo_dacp dacp q_dacp dacp_rc dvdd 0 sg13g2_or2_1
xb_dacz dacz_d q_dacz dvdd 0 sg13g2_buf_1
xr_dacz dacz_d dacz_rc 0 rppd w=0.5u l={skew_bottom}
xc_dacz dacz_rc 0 cap_cmim w=7u l=7u
xo_dacz dacz q_dacz dacz_rc dvdd 0 sg13g2_or2_1
xb_dacm dacm_d q_dacm dvdd 0 sg13g2_buf_1
xr_dacm dacm_d dacm_rc 0 rppd w=0.5u l={skew_bottom}
xc_dacm dacm_rc 0 cap_cmim w=7u l=7u
xo_dacm dacm q_dacm dacm_rc dvdd 0 sg13g2_or2_1
xb_c1_dac c1_dac_d q_c1_dac dvdd 0 sg13g2_buf_1
xr_c1_dac c1_dac_d c1_dac_rc 0 rppd w=0.5u l={skew_bottom}
xc_c1_dac c1_dac_rc 0 cap_cmim w=7u l=7u
xo_c1_dac c1_dac q_c1_dac c1_dac_rc dvdd 0 sg13g2_or2_1
xb_c2_dac c2_dac_d q_c2_dac dvdd 0 sg13g2_buf_1
xr_c2_dac c2_dac_d c2_dac_rc 0 rppd w=0.5u l={skew_bottom}
xc_c2_dac c2_dac_rc 0 cap_cmim w=7u l=7u
xo_c2_dac c2_dac q_c2_dac c2_dac_rc dvdd 0 sg13g2_or2_1
xb_c3_dac c3_dac_d q_c3_dac dvdd 0 sg13g2_buf_1
xr_c3_dac c3_dac_d c3_dac_rc 0 rppd w=0.5u l={skew_bottom}
xc_c3_dac c3_dac_rc 0 cap_cmim w=7u l=7u
xo_c3_dac c3_dac q_c3_dac c3_dac_rc dvdd 0 sg13g2_or2_1
xb_c7_dac c7_dac_d q_c7_dac dvdd 0 sg13g2_buf_1
xr_c7_dac c7_dac_d c7_dac_rc 0 rppd w=0.5u l={skew_bottom}
xc_c7_dac c7_dac_rc 0 cap_cmim w=7u l=7u
xo_c7_dac c7_dac q_c7_dac c7_dac_rc dvdd 0 sg13g2_or2_1
* c7 samples the output whenever c78_top_cmi is on, so the logic has no c7_out of its own
xb_c7_out c7_out_d q_c78_top_cmi dvdd 0 sg13g2_buf_1
xr_c7_out c7_out_d c7_out_rc 0 rppd w=0.5u l={skew_bottom}
xc_c7_out c7_out_rc 0 cap_cmim w=7u l=7u
xo_c7_out c7_out q_c78_top_cmi c7_out_rc dvdd 0 sg13g2_or2_1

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

.save v(code) v(valid) v(m_lt) v(m_dt) v(m_lb) v(m_db)

* applied skew, falling delay less rising delay in the first conversion: c1_top_sum falls at
* 550 ns and rises at 1350 ns, c2_out is high in slot 1 from 450 ns to 550 ns. Each edge is read
* where its control crosses half the logic supply, as the zero of a difference source.
bm_lt m_lt 0 v = v(q_c1_top_sum) - v(dvdd)/2
bm_dt m_dt 0 v = v(c1_top_sum) - v(dvdd)/2
bm_lb m_lb 0 v = v(q_c2_out) - v(dvdd)/2
bm_db m_db 0 v = v(c2_out) - v(dvdd)/2

.control
tran 5n 18.45u 0 0.5n

* codes against their ideal values
* The ideal values are echoed from the control section, because a .meas param line of this deck
* fails in numparam ("insertnumber: fails") and prints no value.
meas tran code_01 find v(code) at=3410n
meas tran valid_01 find v(valid) at=3410n
echo "ideal_01 = 64"
meas tran code_02 find v(code) at=4410n
meas tran valid_02 find v(valid) at=4410n
echo "ideal_02 = 124"
meas tran code_03 find v(code) at=5410n
meas tran valid_03 find v(valid) at=5410n
echo "ideal_03 = 184"
meas tran code_04 find v(code) at=6410n
meas tran valid_04 find v(valid) at=6410n
echo "ideal_04 = 244"
meas tran code_05 find v(code) at=7410n
meas tran valid_05 find v(valid) at=7410n
echo "ideal_05 = 304"
meas tran code_06 find v(code) at=8410n
meas tran valid_06 find v(valid) at=8410n
echo "ideal_06 = 364"
meas tran code_07 find v(code) at=9410n
meas tran valid_07 find v(valid) at=9410n
echo "ideal_07 = 424"
meas tran code_08 find v(code) at=10410n
meas tran valid_08 find v(valid) at=10410n
echo "ideal_08 = 484"
meas tran code_09 find v(code) at=11410n
meas tran valid_09 find v(valid) at=11410n
echo "ideal_09 = 544"
meas tran code_10 find v(code) at=12410n
meas tran valid_10 find v(valid) at=12410n
echo "ideal_10 = 604"
meas tran code_11 find v(code) at=13410n
meas tran valid_11 find v(valid) at=13410n
echo "ideal_11 = 664"
meas tran code_12 find v(code) at=14410n
meas tran valid_12 find v(valid) at=14410n
echo "ideal_12 = 724"
meas tran code_13 find v(code) at=15410n
meas tran valid_13 find v(valid) at=15410n
echo "ideal_13 = 784"
meas tran code_14 find v(code) at=16410n
meas tran valid_14 find v(valid) at=16410n
echo "ideal_14 = 844"
meas tran code_15 find v(code) at=17410n
meas tran valid_15 find v(valid) at=17410n
echo "ideal_15 = 904"
meas tran code_16 find v(code) at=18410n
meas tran valid_16 find v(valid) at=18410n
echo "ideal_16 = 964"

* applied skew; a measure that fails leaves its sentinel, and no skew is printed then
let failed = -1e30
let top_rise = failed
let top_fall = failed
let bottom_rise = failed
let bottom_fall = failed
meas tran top_rise trig v(m_lt) val=0 rise=1 td=1300n targ v(m_dt) val=0 rise=1 td=1300n
meas tran top_fall trig v(m_lt) val=0 fall=1 td=500n targ v(m_dt) val=0 fall=1 td=500n
meas tran bottom_rise trig v(m_lb) val=0 rise=1 td=400n targ v(m_db) val=0 rise=1 td=400n
meas tran bottom_fall trig v(m_lb) val=0 fall=1 td=400n targ v(m_db) val=0 fall=1 td=400n
if top_rise > failed and top_fall > failed and bottom_rise > failed and bottom_fall > failed
  let skew_top_ns = (top_fall - top_rise)*1e9
  let skew_bottom_ns = (bottom_fall - bottom_rise)*1e9
  echo "skew_top_ns = $&skew_top_ns"
  echo "skew_bottom_ns = $&skew_bottom_ns"
end
.endc
.end
