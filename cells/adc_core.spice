.subckt adc_core vinp vinn vrefp vrefn vcm ibias
+ cmfb_a cmfb_b strobe_sub strobe_flash sub_input ota_reset_n
+ c1_top_sum c2_top_sum c34_top_sum c78_top_sum c12_top_cmi c34_top_cmi c78_top_cmi track
+ c2_out c3_out c4_out c7_out c8_out dacp dacz dacm c1_dac c2_dac c3_dac c7_dac
+ sub_high sub_low flash_high flash_mid flash_low
+ avdd dvdd vss

* switch drivers
* top-plate switches (summing node, vcmi) take the plain driver; the bottom-plate switches (input,
* dac, output) take late_off, which opens them about 1 ns after the top plates on the same logic
* edge, so their channel charge goes onto a plate whose other side already floats
* drive is each control's gate load in units of two tgates nn=16 np=32 (about 90 ff on on, 200 ff
* on on_b)
xl_cmfb_a cmfb_a h_cmfb_a h_cmfb_a_b dvdd avdd vss level_up drive=0.125
xl_cmfb_b cmfb_b h_cmfb_b h_cmfb_b_b dvdd avdd vss level_up drive=0.125
xl_strobe_sub strobe_sub h_strobe_sub dvdd avdd vss level_up_strobe drive=0.75
xl_strobe_flash strobe_flash h_strobe_flash dvdd avdd vss level_up_strobe drive=1
xl_sub_input sub_input h_sub_input h_sub_input_b dvdd avdd vss level_up drive=0.125
* outputs swapped, so the reset switch opens through the delay and closes at once; late_on holds
* it closed until the feedback switches of slot 1 have closed
xl_ota_reset ota_reset_n h_ota_reset_b h_ota_reset dvdd avdd vss level_up late_on=1 drive=0.25
xl_c1_top_sum c1_top_sum h_c1_top_sum h_c1_top_sum_b dvdd avdd vss level_up drive=0.5
xl_c2_top_sum c2_top_sum h_c2_top_sum h_c2_top_sum_b dvdd avdd vss level_up drive=0.25
xl_c34_top_sum c34_top_sum h_c34_top_sum h_c34_top_sum_b dvdd avdd vss level_up drive=0.25
xl_c78_top_sum c78_top_sum h_c78_top_sum h_c78_top_sum_b dvdd avdd vss level_up drive=0.25
xl_c12_top_cmi c12_top_cmi h_c12_top_cmi h_c12_top_cmi_b dvdd avdd vss level_up drive=0.75
xl_c34_top_cmi c34_top_cmi h_c34_top_cmi h_c34_top_cmi_b dvdd avdd vss level_up drive=0.25
xl_c78_top_cmi c78_top_cmi h_c78_top_cmi h_c78_top_cmi_b dvdd avdd vss level_up drive=0.25
xl_track1 track h_track1 h_track1_b dvdd avdd vss level_up late_off=1 drive=1
xl_track234 track h_track234 h_track234_b dvdd avdd vss level_up late_off=1 drive=1
xl_c2_out c2_out h_c2_out h_c2_out_b dvdd avdd vss level_up late_off=1 drive=0.25
xl_c3_out c3_out h_c3_out h_c3_out_b dvdd avdd vss level_up late_off=1 drive=0.125
xl_c4_out c4_out h_c4_out h_c4_out_b dvdd avdd vss level_up late_off=1 drive=0.25
xl_c7_out c7_out h_c7_out h_c7_out_b dvdd avdd vss level_up late_off=1 drive=0.125
xl_c8_out c8_out h_c8_out h_c8_out_b dvdd avdd vss level_up late_off=1 drive=0.125
xl_dacp dacp h_dacp h_dacp_b dvdd avdd vss level_up late_off=1 drive=1
xl_dacz dacz h_dacz h_dacz_b dvdd avdd vss level_up late_off=1 drive=1
xl_dacm dacm h_dacm h_dacm_b dvdd avdd vss level_up late_off=1 drive=1
xl_c1_dac c1_dac h_c1_dac h_c1_dac_b dvdd avdd vss level_up late_off=1 drive=1
xl_c2_dac c2_dac h_c2_dac h_c2_dac_b dvdd avdd vss level_up late_off=1 drive=0.5
xl_c3_dac c3_dac h_c3_dac h_c3_dac_b dvdd avdd vss level_up late_off=1 drive=0.25
xl_c7_dac c7_dac h_c7_dac h_c7_dac_b dvdd avdd vss level_up late_off=1 drive=0.25

* capacitor array and amplifier
xarray sump sumn outp outn vinp vinn vrefp vrefn vcm vcmi
+ h_c1_top_sum h_c1_top_sum_b h_c2_top_sum h_c2_top_sum_b h_c34_top_sum h_c34_top_sum_b h_c78_top_sum h_c78_top_sum_b
+ h_c12_top_cmi h_c12_top_cmi_b h_c34_top_cmi h_c34_top_cmi_b h_c78_top_cmi h_c78_top_cmi_b
+ h_track1 h_track1_b h_track234 h_track234_b
+ h_c2_out h_c2_out_b h_c3_out h_c3_out_b h_c4_out h_c4_out_b h_c7_out h_c7_out_b h_c8_out h_c8_out_b
+ h_dacp h_dacp_b h_dacz h_dacz_b h_dacm h_dacm_b h_c1_dac h_c1_dac_b h_c2_dac h_c2_dac_b h_c3_dac h_c3_dac_b h_c7_dac h_c7_dac_b
+ h_ota_reset h_ota_reset_b avdd vss mdac_array

* the p-side summing node feeds the inverting input of outp
xota sumn sump outp outn vcm h_cmfb_a h_cmfb_a_b h_cmfb_b h_cmfb_b_b vbn vcn vbp vcp vrn vrp avdd vss ota
xbias ibias vcmi vbn vcn vbp vcp vrn vrp avdd vss bias

* sub-adc input: the input in slots 8, 9 and 0, the residue in slots 1 to 7 (with c4 on the output)
xmuxip vinp subp h_sub_input h_sub_input_b avdd vss tgate
xmuxin vinn subn h_sub_input h_sub_input_b avdd vss tgate
xmuxrp outp subp h_c4_out h_c4_out_b avdd vss tgate
xmuxrn outn subn h_c4_out h_c4_out_b avdd vss tgate

* comparators, thresholds +250 mV, -250 mV; flash +500 mV, 0, -500 mV
xcmp_high subp subn vrefp vrefn h_strobe_sub c_sub_high avdd vss comparator ratio=0.25
xcmp_low subp subn vrefn vrefp h_strobe_sub c_sub_low avdd vss comparator ratio=0.25
xcmp_fhigh outp outn vrefp vrefn h_strobe_flash c_flash_high avdd vss comparator ratio=0.5
xcmp_fmid outp outn vcm vcm h_strobe_flash c_flash_mid avdd vss comparator ratio=0.5
xcmp_flow outp outn vrefn vrefp h_strobe_flash c_flash_low avdd vss comparator ratio=0.5

xd_sub_high c_sub_high sub_high dvdd vss level_down
xd_sub_low c_sub_low sub_low dvdd vss level_down
xd_flash_high c_flash_high flash_high dvdd vss level_down
xd_flash_mid c_flash_mid flash_mid dvdd vss level_down
xd_flash_low c_flash_low flash_low dvdd vss level_down

* reference decoupling, 2.7 pf a line
xdrp1 vrefp vss cap_cmim w=30u l=30u
xdrp2 vrefp vss cap_cmim w=30u l=30u
xdrn1 vrefn vss cap_cmim w=30u l=30u
xdrn2 vrefn vss cap_cmim w=30u l=30u
xdcm1 vcm vss cap_cmim w=30u l=30u
xdcm2 vcm vss cap_cmim w=30u l=30u

* estimated wire loads of the sub-adc inputs
cwsubp subp vss 50f
cwsubn subn vss 50f
.ends
