sine: 31 conversions of a coherent 483.9 khz sine at -1 dbfs
* conversion k samples at the falling edge of its slot 0, 400 ns + (k - 1) us; conversions 3 to 33
* hold 15 cycles of the sine in 31 samples, and sample 1 of the record sits at phase 0.3 rad

.param lsb = {2.0 / 1024}
.param vcm_in = 1.5
.param record_cycles = 15
.param record_samples = 31
.param frequency = {record_cycles / (record_samples * 1u)}
.param amplitude = {pow(10, -0.05)}
.param phase = 0.3

* input rises with the supplies over the first 100 ns
binp inp_src 0 v = min(time / 100n, 1) * (vcm_in + amplitude / 2 * sin(2 * pi * frequency * (time - 2400n) + phase))
rinp inp_src vinp 50
binn inn_src 0 v = min(time / 100n, 1) * (vcm_in - amplitude / 2 * sin(2 * pi * frequency * (time - 2400n) + phase))
rinn inn_src vinn 50

.include benches/converter.inc

.save v(code) v(valid)
.tran 5n 33.45u 0 0.5n
.meas tran samples param='record_samples'
.meas tran cycles param='record_cycles'
.meas tran amplitude_codes param='amplitude / lsb'
.meas tran phase_rad param='phase'
.meas tran code_01 find v(code) at=3410n
.meas tran valid_01 find v(valid) at=3410n
.meas tran code_02 find v(code) at=4410n
.meas tran valid_02 find v(valid) at=4410n
.meas tran code_03 find v(code) at=5410n
.meas tran valid_03 find v(valid) at=5410n
.meas tran code_04 find v(code) at=6410n
.meas tran valid_04 find v(valid) at=6410n
.meas tran code_05 find v(code) at=7410n
.meas tran valid_05 find v(valid) at=7410n
.meas tran code_06 find v(code) at=8410n
.meas tran valid_06 find v(valid) at=8410n
.meas tran code_07 find v(code) at=9410n
.meas tran valid_07 find v(valid) at=9410n
.meas tran code_08 find v(code) at=10410n
.meas tran valid_08 find v(valid) at=10410n
.meas tran code_09 find v(code) at=11410n
.meas tran valid_09 find v(valid) at=11410n
.meas tran code_10 find v(code) at=12410n
.meas tran valid_10 find v(valid) at=12410n
.meas tran code_11 find v(code) at=13410n
.meas tran valid_11 find v(valid) at=13410n
.meas tran code_12 find v(code) at=14410n
.meas tran valid_12 find v(valid) at=14410n
.meas tran code_13 find v(code) at=15410n
.meas tran valid_13 find v(valid) at=15410n
.meas tran code_14 find v(code) at=16410n
.meas tran valid_14 find v(valid) at=16410n
.meas tran code_15 find v(code) at=17410n
.meas tran valid_15 find v(valid) at=17410n
.meas tran code_16 find v(code) at=18410n
.meas tran valid_16 find v(valid) at=18410n
.meas tran code_17 find v(code) at=19410n
.meas tran valid_17 find v(valid) at=19410n
.meas tran code_18 find v(code) at=20410n
.meas tran valid_18 find v(valid) at=20410n
.meas tran code_19 find v(code) at=21410n
.meas tran valid_19 find v(valid) at=21410n
.meas tran code_20 find v(code) at=22410n
.meas tran valid_20 find v(valid) at=22410n
.meas tran code_21 find v(code) at=23410n
.meas tran valid_21 find v(valid) at=23410n
.meas tran code_22 find v(code) at=24410n
.meas tran valid_22 find v(valid) at=24410n
.meas tran code_23 find v(code) at=25410n
.meas tran valid_23 find v(valid) at=25410n
.meas tran code_24 find v(code) at=26410n
.meas tran valid_24 find v(valid) at=26410n
.meas tran code_25 find v(code) at=27410n
.meas tran valid_25 find v(valid) at=27410n
.meas tran code_26 find v(code) at=28410n
.meas tran valid_26 find v(valid) at=28410n
.meas tran code_27 find v(code) at=29410n
.meas tran valid_27 find v(valid) at=29410n
.meas tran code_28 find v(code) at=30410n
.meas tran valid_28 find v(valid) at=30410n
.meas tran code_29 find v(code) at=31410n
.meas tran valid_29 find v(valid) at=31410n
.meas tran code_30 find v(code) at=32410n
.meas tran valid_30 find v(valid) at=32410n
.meas tran code_31 find v(code) at=33410n
.meas tran valid_31 find v(valid) at=33410n
.end
