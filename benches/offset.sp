offset: input-referred offset from one conversion at +32.5 lsb, started from a set operating point

.param lsb = {2.0 / 1024}
.param vcm_in = 1.5
.param vin = {32.5 * lsb}

* input at the centre of code 544
vinp inp_src 0 dc {vcm_in+vin/2}
rinp inp_src vinp 50
vinn inn_src 0 dc {vcm_in-vin/2}
rinn inn_src vinn 50

.include benches/converter.inc

* initial conditions at tt
* The sequencer drives no switch during the operating point, so the array, the cmfb capacitors and
* the dac bus float there. Each floating node starts where slot 0 leaves it: top plates and summing
* nodes at vcmi, sampling plates at the input, and the cmfb capacitors charged to vcm - vbn with the
* outputs where the cmfb settles.
.ic v(xcore.outp)=1.527 v(xcore.outn)=1.527 v(xcore.xota.vcmfb)=0.872
.ic v(xcore.xota.xopen.xcm.sop)=1.5 v(xcore.xota.xopen.xcm.son)=1.5
.ic v(xcore.xota.xopen.xcm.scp)=0.845 v(xcore.xota.xopen.xcm.scn)=0.845
.ic v(xcore.sump)=0.915 v(xcore.sumn)=0.915
.ic v(xcore.xarray.t1p)=0.915 v(xcore.xarray.t2p)=0.915 v(xcore.xarray.t3p)=0.915 v(xcore.xarray.t4p)=0.915
.ic v(xcore.xarray.t1n)=0.915 v(xcore.xarray.t2n)=0.915 v(xcore.xarray.t3n)=0.915 v(xcore.xarray.t4n)=0.915
.ic v(xcore.xarray.t7p)=0.915 v(xcore.xarray.t8p)=0.915 v(xcore.xarray.t7n)=0.915 v(xcore.xarray.t8n)=0.915
.ic v(xcore.xarray.b1p)={vcm_in+vin/2} v(xcore.xarray.b2p)={vcm_in+vin/2}
.ic v(xcore.xarray.b3p)={vcm_in+vin/2} v(xcore.xarray.b4p)={vcm_in+vin/2}
.ic v(xcore.xarray.b1n)={vcm_in-vin/2} v(xcore.xarray.b2n)={vcm_in-vin/2}
.ic v(xcore.xarray.b3n)={vcm_in-vin/2} v(xcore.xarray.b4n)={vcm_in-vin/2}
.ic v(xcore.subp)={vcm_in+vin/2} v(xcore.subn)={vcm_in-vin/2}
.ic v(xcore.xarray.b7p)=1.527 v(xcore.xarray.b8p)=1.527 v(xcore.xarray.b7n)=1.527 v(xcore.xarray.b8n)=1.527
.ic v(xcore.xarray.busp)=1.5 v(xcore.xarray.busn)=1.5

* comparator sr latches cleared, so none starts metastable
.ic v(xcore.xcmp_high.q)=0 v(xcore.xcmp_high.qb)={vdd}
.ic v(xcore.xcmp_low.q)=0 v(xcore.xcmp_low.qb)={vdd}
.ic v(xcore.xcmp_fhigh.q)=0 v(xcore.xcmp_fhigh.qb)={vdd}
.ic v(xcore.xcmp_fmid.q)=0 v(xcore.xcmp_fmid.qb)={vdd}
.ic v(xcore.xcmp_flow.q)=0 v(xcore.xcmp_flow.qb)={vdd}

* The operating point does not converge with the floating nodes alone. 1 tohm to ground moves a
* 10 pf plate by under 0.1 uv in the 1 us of the run. Reltol 1e-3 gave the same estimate as 1e-4
* within 0.001 lsb in half the time.
.options reltol=1e-3 method=gear klu rshunt=1e12
.save v(xcore.outp) v(xcore.outn) v(xcore.sump) v(xcore.sumn) v(xcore.vcmi) v(xcore.vbn) v(xcore.vbp)
+ v(xcore.vcn) v(xcore.vcp) v(xcore.vrn) v(xcore.vrp) v(vcm) v(vrefp) v(vrefn) v(dvdd)
+ v(q_track) v(q_ota_reset_n) v(q_dacp) v(q_dacz) v(q_dacm) v(flash_high) v(flash_mid) v(flash_low)
+ v(code) v(valid)

.control
* supplies, references and bias current at their final values (the last points of their ramps)
let points = @vavdd[pwl]
let level = points[length(points) - 1]
alter @vavdd[pwl] = [ 0 $&level 2u $&level ]
let points = @vdvdd[pwl]
let level = points[length(points) - 1]
alter @vdvdd[pwl] = [ 0 $&level 2u $&level ]
let points = @vrefp[pwl]
let level = points[length(points) - 1]
alter @vrefp[pwl] = [ 0 $&level 2u $&level ]
let points = @vrefn[pwl]
let level = points[length(points) - 1]
alter @vrefn[pwl] = [ 0 $&level 2u $&level ]
let points = @vcm[pwl]
let level = points[length(points) - 1]
alter @vcm[pwl] = [ 0 $&level 2u $&level ]
let points = @ibias[pwl]
let level = points[length(points) - 1]
alter @ibias[pwl] = [ 0 $&level 2u $&level ]

* reset pulse, then the first rising edge at 40 ns starts slot 0
* The sequencer's registers take their reset values only from a falling rst_n or a clock edge in
* reset, so rst_n starts high and falls at 1 ns. Slot k then runs from 40 ns + k 100 ns, and the
* result is loaded at 1040 ns.
let points = @vdvdd[pwl]
let logic_high = points[length(points) - 1]
alter @vrst[pwl] = [ 0 $&logic_high 1n $&logic_high 2n 0 6n 0 7n $&logic_high ]
alter @vclk[pulse] = [ 0 $&logic_high 40n 1n 1n 49n 100n ]

tran 5n 1050n 0 0.5n

* a measure that fails leaves its sentinel, which the post script rejects
let failed = -1e30

* state at 38 ns, just before the first clock edge, and at 30 ns for drift
* The reset pulse closes the array switches at about 8 ns; the charge they bring kicks vcmi by up
* to 70 mV and it rings for about 4 ns, then drifts by under 20 uV/ns as its replica draws it back.
* The clock starts 40 ns in, so that the drift is read well after the kick.
let outp_start = failed
let outn_start = failed
let sump_start = failed
let sumn_start = failed
let vcm_start = failed
let vcmi_start = failed
let vcmi_early = failed
let vbn_start = failed
let vbn_early = failed
let vbp_start = failed
let vbp_early = failed
let vcn_start = failed
let vcn_early = failed
let vcp_start = failed
let vcp_early = failed
let vrn_start = failed
let vrp_start = failed
let outp_early = failed
let outn_early = failed
let track_start = failed
let ota_reset_n_start = failed
let dvdd_start = failed
meas tran outp_start find v(xcore.outp) at=38n
meas tran outn_start find v(xcore.outn) at=38n
meas tran outp_early find v(xcore.outp) at=30n
meas tran outn_early find v(xcore.outn) at=30n
meas tran sump_start find v(xcore.sump) at=38n
meas tran sumn_start find v(xcore.sumn) at=38n
meas tran vcm_start find v(vcm) at=38n
meas tran vcmi_start find v(xcore.vcmi) at=38n
meas tran vcmi_early find v(xcore.vcmi) at=30n
meas tran vbn_start find v(xcore.vbn) at=38n
meas tran vbn_early find v(xcore.vbn) at=30n
meas tran vbp_start find v(xcore.vbp) at=38n
meas tran vbp_early find v(xcore.vbp) at=30n
meas tran vcn_start find v(xcore.vcn) at=38n
meas tran vcn_early find v(xcore.vcn) at=30n
meas tran vcp_start find v(xcore.vcp) at=38n
meas tran vcp_early find v(xcore.vcp) at=30n
meas tran vrn_start find v(xcore.vrn) at=38n
meas tran vrp_start find v(xcore.vrp) at=38n
meas tran track_start find v(q_track) at=38n
meas tran ota_reset_n_start find v(q_ota_reset_n) at=38n
meas tran dvdd_start find v(dvdd) at=38n

* dac bus in the middle of slots 1 to 8
let dacp_1 = failed
let dacz_1 = failed
let dacm_1 = failed
meas tran dacp_1 find v(q_dacp) at=190n
meas tran dacz_1 find v(q_dacz) at=190n
meas tran dacm_1 find v(q_dacm) at=190n
let dacp_2 = failed
let dacz_2 = failed
let dacm_2 = failed
meas tran dacp_2 find v(q_dacp) at=290n
meas tran dacz_2 find v(q_dacz) at=290n
meas tran dacm_2 find v(q_dacm) at=290n
let dacp_3 = failed
let dacz_3 = failed
let dacm_3 = failed
meas tran dacp_3 find v(q_dacp) at=390n
meas tran dacz_3 find v(q_dacz) at=390n
meas tran dacm_3 find v(q_dacm) at=390n
let dacp_4 = failed
let dacz_4 = failed
let dacm_4 = failed
meas tran dacp_4 find v(q_dacp) at=490n
meas tran dacz_4 find v(q_dacz) at=490n
meas tran dacm_4 find v(q_dacm) at=490n
let dacp_5 = failed
let dacz_5 = failed
let dacm_5 = failed
meas tran dacp_5 find v(q_dacp) at=590n
meas tran dacz_5 find v(q_dacz) at=590n
meas tran dacm_5 find v(q_dacm) at=590n
let dacp_6 = failed
let dacz_6 = failed
let dacm_6 = failed
meas tran dacp_6 find v(q_dacp) at=690n
meas tran dacz_6 find v(q_dacz) at=690n
meas tran dacm_6 find v(q_dacm) at=690n
let dacp_7 = failed
let dacz_7 = failed
let dacm_7 = failed
meas tran dacp_7 find v(q_dacp) at=790n
meas tran dacz_7 find v(q_dacz) at=790n
meas tran dacm_7 find v(q_dacm) at=790n
let dacp_8 = failed
let dacz_8 = failed
let dacm_8 = failed
meas tran dacp_8 find v(q_dacp) at=890n
meas tran dacz_8 find v(q_dacz) at=890n
meas tran dacm_8 find v(q_dacm) at=890n

* residue at the end of each amplify slot
let residue = v(xcore.outp) - v(xcore.outn)
let residue_1 = failed
let residue_2 = failed
let residue_3 = failed
let residue_4 = failed
let residue_5 = failed
let residue_6 = failed
let residue_7 = failed
meas tran residue_1 find residue at=235n
meas tran residue_2 find residue at=335n
meas tran residue_3 find residue at=435n
meas tran residue_4 find residue at=535n
meas tran residue_5 find residue at=635n
meas tran residue_6 find residue at=735n
meas tran residue_7 find residue at=835n

* final residue held in slot 9, read before the flash strobe at 990 ns; flash bits after it
let residue_8 = failed
let reference = failed
let flash_high_bit = failed
let flash_mid_bit = failed
let flash_low_bit = failed
meas tran residue_8 avg residue from=968n to=985n
let reference_pair = v(vrefp) - v(vrefn)
meas tran reference avg reference_pair from=140n to=940n
meas tran flash_high_bit find v(flash_high) at=1030n
meas tran flash_mid_bit find v(flash_mid) at=1030n
meas tran flash_low_bit find v(flash_low) at=1030n

* result, loaded at 1040 ns
let valid_before = failed
let valid_after = failed
let output_code = failed
meas tran valid_before find v(valid) at=1030n
meas tran valid_after find v(valid) at=1048n
meas tran output_code find v(code) at=1048n

echo "* offset bench readings" > offset.txt
echo "outp_start = $&outp_start" >> offset.txt
echo "outn_start = $&outn_start" >> offset.txt
echo "outp_early = $&outp_early" >> offset.txt
echo "outn_early = $&outn_early" >> offset.txt
echo "sump_start = $&sump_start" >> offset.txt
echo "sumn_start = $&sumn_start" >> offset.txt
echo "vcm_start = $&vcm_start" >> offset.txt
echo "vcmi_start = $&vcmi_start" >> offset.txt
echo "vcmi_early = $&vcmi_early" >> offset.txt
echo "vbn_start = $&vbn_start" >> offset.txt
echo "vbn_early = $&vbn_early" >> offset.txt
echo "vbp_start = $&vbp_start" >> offset.txt
echo "vbp_early = $&vbp_early" >> offset.txt
echo "vcn_start = $&vcn_start" >> offset.txt
echo "vcn_early = $&vcn_early" >> offset.txt
echo "vcp_start = $&vcp_start" >> offset.txt
echo "vcp_early = $&vcp_early" >> offset.txt
echo "vrn_start = $&vrn_start" >> offset.txt
echo "vrp_start = $&vrp_start" >> offset.txt
echo "track_start = $&track_start" >> offset.txt
echo "ota_reset_n_start = $&ota_reset_n_start" >> offset.txt
echo "dvdd_start = $&dvdd_start" >> offset.txt
echo "dacp_1 = $&dacp_1" >> offset.txt
echo "dacz_1 = $&dacz_1" >> offset.txt
echo "dacm_1 = $&dacm_1" >> offset.txt
echo "dacp_2 = $&dacp_2" >> offset.txt
echo "dacz_2 = $&dacz_2" >> offset.txt
echo "dacm_2 = $&dacm_2" >> offset.txt
echo "dacp_3 = $&dacp_3" >> offset.txt
echo "dacz_3 = $&dacz_3" >> offset.txt
echo "dacm_3 = $&dacm_3" >> offset.txt
echo "dacp_4 = $&dacp_4" >> offset.txt
echo "dacz_4 = $&dacz_4" >> offset.txt
echo "dacm_4 = $&dacm_4" >> offset.txt
echo "dacp_5 = $&dacp_5" >> offset.txt
echo "dacz_5 = $&dacz_5" >> offset.txt
echo "dacm_5 = $&dacm_5" >> offset.txt
echo "dacp_6 = $&dacp_6" >> offset.txt
echo "dacz_6 = $&dacz_6" >> offset.txt
echo "dacm_6 = $&dacm_6" >> offset.txt
echo "dacp_7 = $&dacp_7" >> offset.txt
echo "dacz_7 = $&dacz_7" >> offset.txt
echo "dacm_7 = $&dacm_7" >> offset.txt
echo "dacp_8 = $&dacp_8" >> offset.txt
echo "dacz_8 = $&dacz_8" >> offset.txt
echo "dacm_8 = $&dacm_8" >> offset.txt
echo "residue_1 = $&residue_1" >> offset.txt
echo "residue_2 = $&residue_2" >> offset.txt
echo "residue_3 = $&residue_3" >> offset.txt
echo "residue_4 = $&residue_4" >> offset.txt
echo "residue_5 = $&residue_5" >> offset.txt
echo "residue_6 = $&residue_6" >> offset.txt
echo "residue_7 = $&residue_7" >> offset.txt
echo "residue_8 = $&residue_8" >> offset.txt
echo "reference = $&reference" >> offset.txt
echo "flash_high_bit = $&flash_high_bit" >> offset.txt
echo "flash_mid_bit = $&flash_mid_bit" >> offset.txt
echo "flash_low_bit = $&flash_low_bit" >> offset.txt
echo "valid_before = $&valid_before" >> offset.txt
echo "valid_after = $&valid_after" >> offset.txt
echo "output_code = $&output_code" >> offset.txt
.endc
.end
