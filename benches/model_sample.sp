model_sample: time constant and noise of the sampling network in the first half of slot 0

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies, references and bias
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1 noisy=0
vrefp refp_src 0 2.0
rrefp refp_src vrefp 50 noisy=0
vrefn refn_src 0 1.0
rrefn refn_src vrefn 50 noisy=0
vcm cm_src 0 1.5
rcm cm_src vcm 50 noisy=0
ibias avdd ibias 10u
rbias avdd ibias 10meg noisy=0
xbias ibias vcmi vbn vcn vbp vcp vrn vrp avdd 0 bias

* input, differential ac
vinp inp_src 0 dc 1.5 ac 0.5
rinp inp_src vinp 50 noisy=0
vinn inn_src 0 dc 1.5 ac 0.5 180
rinn inn_src vinn 50 noisy=0

* C1 to C4 track with their top plates on the summing nodes and vcmi, outputs shorted, C7 and
* C8 floating. The ota is left out, because the top-plate switches tie its inputs to vcmi in this
* half-slot and its outputs are shorted.
xarray sump sumn outp outn vinp vinn vrefp vrefn vcm vcmi
+ avdd 0 avdd 0 avdd 0 0 avdd avdd 0 avdd 0 0 avdd avdd 0 avdd 0
+ 0 avdd 0 avdd 0 avdd 0 avdd 0 avdd
+ 0 avdd avdd 0 0 avdd 0 avdd 0 avdd 0 avdd 0 avdd
+ avdd 0 avdd 0 mdac_array

* sub-adc on the input, strobes low
xmuxip vinp subp avdd 0 avdd 0 tgate
xmuxin vinn subn avdd 0 avdd 0 tgate
xcmp_high subp subn vrefp vrefn 0 sub_high avdd 0 comparator ratio=0.25
xcmp_low subp subn vrefn vrefp 0 sub_low avdd 0 comparator ratio=0.25
cwsubp subp 0 50f
cwsubn subn 0 50f

* floating plates of C7 and C8 and the shorted outputs need a dc level
.options rshunt=1e12

* differential voltage across C1 to C4 weighted by capacitance, which is the sampled charge over the total
bsampled sampled 0 v = (4*(v(xarray.b1p) - v(xarray.t1p) - v(xarray.b1n) + v(xarray.t1n))
+ + 2*(v(xarray.b2p) - v(xarray.t2p) - v(xarray.b2n) + v(xarray.t2n))
+ + v(xarray.b3p) - v(xarray.t3p) - v(xarray.b3n) + v(xarray.t3n)
+ + v(xarray.b4p) - v(xarray.t4p) - v(xarray.b4n) + v(xarray.t4n))/8

.control
set numdgt=10
echo "* model_sample readings" > model_sample.txt

* time constant of each side from the phase lag at 1 mhz, at mid-swing (case 0) and with the p side
* at +0.5 v and the n side at -0.5 v (case 1)
foreach case 0 1
  if $case = 1
    alter @vinp[dc] = 2.0
    alter @vinn[dc] = 1.0
  end
  ac lin 1 1meg 1meg
  let hp = (4*(v(xarray.b1p) - v(xarray.t1p)) + 2*(v(xarray.b2p) - v(xarray.t2p)) + v(xarray.b3p) - v(xarray.t3p) + v(xarray.b4p) - v(xarray.t4p))/(8*v(inp_src))
  let hn = (4*(v(xarray.b1n) - v(xarray.t1n)) + 2*(v(xarray.b2n) - v(xarray.t2n)) + v(xarray.b3n) - v(xarray.t3n) + v(xarray.b4n) - v(xarray.t4n))/(8*v(inn_src))
  let tau_p_{$case} = -ph(hp)/(2*pi*1e6)
  let tau_n_{$case} = -ph(hn)/(2*pi*1e6)
  print tau_p_{$case} tau_n_{$case} >> model_sample.txt
end

* kT/C of the sampled charge, at mid-swing
alter @vinp[dc] = 1.5
alter @vinn[dc] = 1.5
noise v(sampled) vinp dec 10 1k 100g
let sample_noise = onoise_total
print sample_noise >> model_sample.txt
.endc
.end
