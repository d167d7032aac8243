power: supply power over conversions 3 and 4, sequencer on kit cells

.param lsb = {2.0 / 1024}
.param vcm_in = 1.5
.param vfirst = {(700 - 511.5) * lsb}
.param vsecond = {(300 - 511.5) * lsb}

* code centres 700 for conversions 1 to 3 and 300 for conversion 4, changed in slot 5
vinp inp_src 0 pwl(0 0 100n {vcm_in+vfirst/2} 2850n {vcm_in+vfirst/2} 2851n {vcm_in+vsecond/2})
rinp inp_src vinp 50
vinn inn_src 0 pwl(0 0 100n {vcm_in-vfirst/2} 2850n {vcm_in-vfirst/2} 2851n {vcm_in-vsecond/2})
rinn inn_src vinn 50

.include benches/converter_gates.inc

* Looser tolerances than reltol 1e-4 stop with a timestep too small a few ns after a clock edge,
* where the kit cells switch. The 0.5 ns cap of the other converter benches is kept too, because
* without it the lean drivers stopped the run inside the supply ramp.
.options reltol=1e-4
.save v(code) v(valid) v(avdd) v(dvdd) i(vavdd) i(vdvdd) i(vlogic)

.control
tran 5n 4.5u 0 0.5n

* a measure that fails leaves its sentinel
let code_03 = -1
let valid_03 = -1
let between = -1
let code_04 = -1
let valid_04 = -1
meas tran code_03 find v(code) at=3410n
meas tran valid_03 find v(valid) at=3410n
meas tran between find v(valid) at=3910n
meas tran code_04 find v(code) at=4410n
meas tran valid_04 find v(valid) at=4410n
echo "conversion 3: code $&code_03, valid $&valid_03"
echo "conversion 4: code $&code_04, valid $&valid_04"

* power at the pins; avdd also carries ibias
let avdd_power = -v(avdd) * i(vavdd)
let dvdd_power = -v(dvdd) * i(vdvdd)
let logic_power = v(dvdd) * i(vlogic)
let avdd_w = -1
let dvdd_w = -1
let logic_w = -1
meas tran avdd_w avg avdd_power from=2350n to=4350n
meas tran dvdd_w avg dvdd_power from=2350n to=4350n
meas tran logic_w avg logic_power from=2350n to=4350n

* each code within 4 lsb of its centre, one valid pulse a conversion
let working = 0
if valid_03 > 0.5 and between >= 0 and between < 0.5 and valid_04 > 0.5
  if abs(code_03 - 700) <= 4 and abs(code_04 - 300) <= 4
    let working = 1
  end
end
if working > 0.5 and avdd_w > 0 and dvdd_w > 0 and logic_w > 0
  let avdd_mw = avdd_w * 1e3
  let dvdd_mw = dvdd_w * 1e3
  let logic_mw = logic_w * 1e3
  let total_mw = avdd_mw + dvdd_mw
  echo "avdd_mw = $&avdd_mw"
  echo "dvdd_mw = $&dvdd_mw"
  echo "logic_mw = $&logic_mw"
  echo "total_mw = $&total_mw"
else
  echo "codes, valid pulses or supply currents out of range: no figure"
end
.endc
.end
