model_ota: dc gain, offset and input noise density of the ota for the converter model

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/ota.spice

* supplies and bias
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vcm cm_src 0 1.5
rcm cm_src vcm 50 noisy=0
ibias avdd ibias 10u
rbias avdd ibias 10meg

xbias ibias vcmi vbn vcn vbp vcp vrn vrp avdd 0 bias
xota inp inn outp outn vcm cmfb_a cmfb_a_b cmfb_b cmfb_b_b vbn vcn vbp vcp vrn vrp tg tg
+ gnp gnp gnn gnn gpp gpp gpn gpn avdd 0 ota_open

* cmfb held in phase a
vca cmfb_a 0 {vdd}
vcab cmfb_a_b 0 0
vcb cmfb_b 0 0
vcbb cmfb_b_b 0 {vdd}

* slot 3 to 7 load, about 5 pf a side
xlp1 outp 0 cap_cmim w=30u l=30u
xlp2 outp 0 cap_cmim w=30u l=30u
xlp3 outp 0 cap_cmim w=30u l=30u
xlp4 outp 0 cap_cmim w=30u l=30u
xln1 outn 0 cap_cmim w=30u l=30u
xln2 outn 0 cap_cmim w=30u l=30u
xln3 outn 0 cap_cmim w=30u l=30u
xln4 outn 0 cap_cmim w=30u l=30u

* The switched-capacitor cmfb has no dc path, so its node is held through 1 gh at the level that
* the switched capacitors settle to. A weak servo (1/1000 of the output) sets the differential
* input, so that the outputs stay off the rails whatever the offset. Its loop gain is under 0.1
* above 1 mhz, and the input-referred noise does not depend on it.
bhold hold 0 v = min(max((v(outp)+v(outn))/2 - v(vcm) + v(vbn), 0.3), 2.0)
lcm hold tg 1e9
vtarget target 0 0
vsig sig 0 dc 0 ac 1
binp inp vcmi v = 0.5*(v(sig) + 1e-3*(v(target) - v(outp) + v(outn)))
binn inn vcmi v = -0.5*(v(sig) + 1e-3*(v(target) - v(outp) + v(outn)))

.control
option reltol=1e-6 vntol=1e-9
set numdgt=10
echo "* model_ota readings" > model_ota.txt

* gain from outputs 0.4 v apart, offset where they are level
dc vtarget -0.2 0.2 0.2
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let ota_gain = (vout[2] - vout[0])/(vin[2] - vin[0])
let ota_offset = -(vin[1] - vout[1]/ota_gain)
let out_common = (v(outp)[1] + v(outn)[1])/2
print ota_gain ota_offset out_common >> model_ota.txt

* input-referred power density over 10 to 100 mhz, around the closed-loop bandwidth
noise v(outp, outn) vsig lin 10 10meg 100meg
setplot previous
let ota_noise_psd = mean(inoise_spectrum^2)
print ota_noise_psd >> model_ota.txt
.endc
.end
