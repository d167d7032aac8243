staircase: 16 dc levels at code centres through the whole converter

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

.include benches/converter.inc

.save v(code) v(valid)
.tran 5n 18.45u 0 0.5n
.meas tran code_01 find v(code) at=3410n
.meas tran valid_01 find v(valid) at=3410n
.meas tran ideal_01 param='64'
.meas tran code_02 find v(code) at=4410n
.meas tran valid_02 find v(valid) at=4410n
.meas tran ideal_02 param='124'
.meas tran code_03 find v(code) at=5410n
.meas tran valid_03 find v(valid) at=5410n
.meas tran ideal_03 param='184'
.meas tran code_04 find v(code) at=6410n
.meas tran valid_04 find v(valid) at=6410n
.meas tran ideal_04 param='244'
.meas tran code_05 find v(code) at=7410n
.meas tran valid_05 find v(valid) at=7410n
.meas tran ideal_05 param='304'
.meas tran code_06 find v(code) at=8410n
.meas tran valid_06 find v(valid) at=8410n
.meas tran ideal_06 param='364'
.meas tran code_07 find v(code) at=9410n
.meas tran valid_07 find v(valid) at=9410n
.meas tran ideal_07 param='424'
.meas tran code_08 find v(code) at=10410n
.meas tran valid_08 find v(valid) at=10410n
.meas tran ideal_08 param='484'
.meas tran code_09 find v(code) at=11410n
.meas tran valid_09 find v(valid) at=11410n
.meas tran ideal_09 param='544'
.meas tran code_10 find v(code) at=12410n
.meas tran valid_10 find v(valid) at=12410n
.meas tran ideal_10 param='604'
.meas tran code_11 find v(code) at=13410n
.meas tran valid_11 find v(valid) at=13410n
.meas tran ideal_11 param='664'
.meas tran code_12 find v(code) at=14410n
.meas tran valid_12 find v(valid) at=14410n
.meas tran ideal_12 param='724'
.meas tran code_13 find v(code) at=15410n
.meas tran valid_13 find v(valid) at=15410n
.meas tran ideal_13 param='784'
.meas tran code_14 find v(code) at=16410n
.meas tran valid_14 find v(valid) at=16410n
.meas tran ideal_14 param='844'
.meas tran code_15 find v(code) at=17410n
.meas tran valid_15 find v(valid) at=17410n
.meas tran ideal_15 param='904'
.meas tran code_16 find v(code) at=18410n
.meas tran valid_16 find v(valid) at=18410n
.meas tran ideal_16 param='964'
.end
