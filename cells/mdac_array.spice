.subckt mdac_array sump sumn outp outn vinp vinn vrefp vrefn vcm vcmi
+ c1_top_sum c1_top_sum_b c2_top_sum c2_top_sum_b c34_top_sum c34_top_sum_b c78_top_sum c78_top_sum_b
+ c12_top_cmi c12_top_cmi_b c34_top_cmi c34_top_cmi_b c78_top_cmi c78_top_cmi_b track1 track1_b track234 track234_b
+ c2_out c2_out_b c3_out c3_out_b c4_out c4_out_b c7_out c7_out_b c8_out c8_out_b
+ dacp dacp_b dacz dacz_b dacm dacm_b c1_dac c1_dac_b c2_dac c2_dac_b c3_dac c3_dac_b c7_dac c7_dac_b
+ ota_reset ota_reset_b avdd vss

* unit capacitor: two 24.5 um squares, 1200 um2, 3 sigma ratio error 0.061 % for the c3/c4 flip
* plus terminal (mim top) on the summing-node side
xc1p_1 t1p b1p cap_cmim w=24.5u l=24.5u
xc1p_2 t1p b1p cap_cmim w=24.5u l=24.5u
xc1p_3 t1p b1p cap_cmim w=24.5u l=24.5u
xc1p_4 t1p b1p cap_cmim w=24.5u l=24.5u
xc1p_5 t1p b1p cap_cmim w=24.5u l=24.5u
xc1p_6 t1p b1p cap_cmim w=24.5u l=24.5u
xc1p_7 t1p b1p cap_cmim w=24.5u l=24.5u
xc1p_8 t1p b1p cap_cmim w=24.5u l=24.5u
xc2p_1 t2p b2p cap_cmim w=24.5u l=24.5u
xc2p_2 t2p b2p cap_cmim w=24.5u l=24.5u
xc2p_3 t2p b2p cap_cmim w=24.5u l=24.5u
xc2p_4 t2p b2p cap_cmim w=24.5u l=24.5u
xc3p_1 t3p b3p cap_cmim w=24.5u l=24.5u
xc3p_2 t3p b3p cap_cmim w=24.5u l=24.5u
xc4p_1 t4p b4p cap_cmim w=24.5u l=24.5u
xc4p_2 t4p b4p cap_cmim w=24.5u l=24.5u
xc7p_1 t7p b7p cap_cmim w=24.5u l=24.5u
xc7p_2 t7p b7p cap_cmim w=24.5u l=24.5u
xc8p_1 t8p b8p cap_cmim w=24.5u l=24.5u
xc8p_2 t8p b8p cap_cmim w=24.5u l=24.5u

xc1n_1 t1n b1n cap_cmim w=24.5u l=24.5u
xc1n_2 t1n b1n cap_cmim w=24.5u l=24.5u
xc1n_3 t1n b1n cap_cmim w=24.5u l=24.5u
xc1n_4 t1n b1n cap_cmim w=24.5u l=24.5u
xc1n_5 t1n b1n cap_cmim w=24.5u l=24.5u
xc1n_6 t1n b1n cap_cmim w=24.5u l=24.5u
xc1n_7 t1n b1n cap_cmim w=24.5u l=24.5u
xc1n_8 t1n b1n cap_cmim w=24.5u l=24.5u
xc2n_1 t2n b2n cap_cmim w=24.5u l=24.5u
xc2n_2 t2n b2n cap_cmim w=24.5u l=24.5u
xc2n_3 t2n b2n cap_cmim w=24.5u l=24.5u
xc2n_4 t2n b2n cap_cmim w=24.5u l=24.5u
xc3n_1 t3n b3n cap_cmim w=24.5u l=24.5u
xc3n_2 t3n b3n cap_cmim w=24.5u l=24.5u
xc4n_1 t4n b4n cap_cmim w=24.5u l=24.5u
xc4n_2 t4n b4n cap_cmim w=24.5u l=24.5u
xc7n_1 t7n b7n cap_cmim w=24.5u l=24.5u
xc7n_2 t7n b7n cap_cmim w=24.5u l=24.5u
xc8n_1 t8n b8n cap_cmim w=24.5u l=24.5u
xc8n_2 t8n b8n cap_cmim w=24.5u l=24.5u

* top plates to the summing node, 8/16 um a unit: 0.5 ns against the unit, pole well above the loop crossover
xs1p t1p sump c1_top_sum c1_top_sum_b avdd vss tgate nn=8 np=16
xs2p t2p sump c2_top_sum c2_top_sum_b avdd vss tgate nn=4 np=8
xs3p t3p sump c34_top_sum c34_top_sum_b avdd vss tgate
xs4p t4p sump c34_top_sum c34_top_sum_b avdd vss tgate
xs7p t7p sump c78_top_sum c78_top_sum_b avdd vss tgate
xs8p t8p sump c78_top_sum c78_top_sum_b avdd vss tgate
xs1n t1n sumn c1_top_sum c1_top_sum_b avdd vss tgate nn=8 np=16
xs2n t2n sumn c2_top_sum c2_top_sum_b avdd vss tgate nn=4 np=8
xs3n t3n sumn c34_top_sum c34_top_sum_b avdd vss tgate
xs4n t4n sumn c34_top_sum c34_top_sum_b avdd vss tgate
xs7n t7n sumn c78_top_sum c78_top_sum_b avdd vss tgate
xs8n t8n sumn c78_top_sum c78_top_sum_b avdd vss tgate

* top plates to vcmi
xm1p t1p vcmi c12_top_cmi c12_top_cmi_b avdd vss tgate nn=8 np=16
xm2p t2p vcmi c12_top_cmi c12_top_cmi_b avdd vss tgate nn=4 np=8
xm3p t3p vcmi c34_top_cmi c34_top_cmi_b avdd vss tgate
xm4p t4p vcmi c34_top_cmi c34_top_cmi_b avdd vss tgate
xm7p t7p vcmi c78_top_cmi c78_top_cmi_b avdd vss tgate
xm8p t8p vcmi c78_top_cmi c78_top_cmi_b avdd vss tgate
xm1n t1n vcmi c12_top_cmi c12_top_cmi_b avdd vss tgate nn=8 np=16
xm2n t2n vcmi c12_top_cmi c12_top_cmi_b avdd vss tgate nn=4 np=8
xm3n t3n vcmi c34_top_cmi c34_top_cmi_b avdd vss tgate
xm4n t4n vcmi c34_top_cmi c34_top_cmi_b avdd vss tgate
xm7n t7n vcmi c78_top_cmi c78_top_cmi_b avdd vss tgate
xm8n t8n vcmi c78_top_cmi c78_top_cmi_b avdd vss tgate

* input switches, 16/32 um a unit: time constant moves under 0.4 ns over 1.0 V to 2.0 V at ss_cold
* c1 has its own driver, as the four gates together are twice a driver's load
xi1p b1p vinp track1 track1_b avdd vss tgate nn=16 np=32
xi2p b2p vinp track234 track234_b avdd vss tgate nn=8 np=16
xi3p b3p vinp track234 track234_b avdd vss tgate nn=4 np=8
xi4p b4p vinp track234 track234_b avdd vss tgate nn=4 np=8
xi1n b1n vinn track1 track1_b avdd vss tgate nn=16 np=32
xi2n b2n vinn track234 track234_b avdd vss tgate nn=8 np=16
xi3n b3n vinn track234 track234_b avdd vss tgate nn=4 np=8
xi4n b4n vinn track234 track234_b avdd vss tgate nn=4 np=8

* bottom plates to the output
xo2p b2p outp c2_out c2_out_b avdd vss tgate nn=4 np=8
xo3p b3p outp c3_out c3_out_b avdd vss tgate
xo4p b4p outp c4_out c4_out_b avdd vss tgate
xo7p b7p outp c7_out c7_out_b avdd vss tgate
xo8p b8p outp c8_out c8_out_b avdd vss tgate
xo2n b2n outn c2_out c2_out_b avdd vss tgate nn=4 np=8
xo3n b3n outn c3_out c3_out_b avdd vss tgate
xo4n b4n outn c4_out c4_out_b avdd vss tgate
xo7n b7n outn c7_out c7_out_b avdd vss tgate
xo8n b8n outn c8_out c8_out_b avdd vss tgate

* dac bus a side: one reference switch pair in series with one capacitor's select
* reference and c1 select at 16/32 um, so c1 sees what one 8/16 um switch gave it
xrpp busp vrefp dacp dacp_b avdd vss tgate nn=16 np=32
xrpz busp vcm dacz dacz_b avdd vss tgate nn=16 np=32
xrpm busp vrefn dacm dacm_b avdd vss tgate nn=16 np=32
xd1p b1p busp c1_dac c1_dac_b avdd vss tgate nn=16 np=32
xd2p b2p busp c2_dac c2_dac_b avdd vss tgate nn=8 np=16
xd3p b3p busp c3_dac c3_dac_b avdd vss tgate nn=4 np=8
xd7p b7p busp c7_dac c7_dac_b avdd vss tgate nn=4 np=8

* n side: references swapped
xrnp busn vrefn dacp dacp_b avdd vss tgate nn=16 np=32
xrnz busn vcm dacz dacz_b avdd vss tgate nn=16 np=32
xrnm busn vrefp dacm dacm_b avdd vss tgate nn=16 np=32
xd1n b1n busn c1_dac c1_dac_b avdd vss tgate nn=16 np=32
xd2n b2n busn c2_dac c2_dac_b avdd vss tgate nn=8 np=16
xd3n b3n busn c3_dac c3_dac_b avdd vss tgate nn=4 np=8
xd7n b7n busn c7_dac c7_dac_b avdd vss tgate nn=4 np=8

* ota reset: outputs shorted in slot 0
xr outp outn ota_reset ota_reset_b avdd vss tgate
.ends
