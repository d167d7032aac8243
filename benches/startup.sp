startup: code step between +128.5 and -128.5 lsb, conversions 3 and 4 after power-up

.param lsb = {2.0 / 1024}
.param vcm_in = 1.5
.param vhigh = {128.5 * lsb}
.param vlow = {-128.5 * lsb}

* input alternates every conversion, changed in slot 5; conversion 1 takes the high level
vinp inp_src 0 pwl(0 0 100n {vcm_in+vhigh/2} 850n {vcm_in+vhigh/2} 851n {vcm_in+vlow/2}
+ 1850n {vcm_in+vlow/2} 1851n {vcm_in+vhigh/2} 2850n {vcm_in+vhigh/2} 2851n {vcm_in+vlow/2})
rinp inp_src vinp 50
vinn inn_src 0 pwl(0 0 100n {vcm_in-vhigh/2} 850n {vcm_in-vhigh/2} 851n {vcm_in-vlow/2}
+ 1850n {vcm_in-vlow/2} 1851n {vcm_in-vhigh/2} 2850n {vcm_in-vhigh/2} 2851n {vcm_in-vlow/2})
rinn inn_src vinn 50

.include benches/converter.inc

.save v(code) v(valid)

.control
tran 5n 4.45u 0 0.5n

* code and valid in the middle of conversions 3 and 4, read by scripts/startup.tcl
meas tran code_03 find v(code) at=3410n
meas tran valid_03 find v(valid) at=3410n
meas tran code_04 find v(code) at=4410n
meas tran valid_04 find v(valid) at=4410n
.endc
.end
