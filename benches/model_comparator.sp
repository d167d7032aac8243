model_comparator: thresholds of the sub-adc and flash comparators for the converter model

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies and references with the decoupling of adc_core
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 1
vrefp refp_src 0 2.0
rrefp refp_src vrefp 50
vrefn refn_src 0 1.0
rrefn refn_src vrefn 50
vcm cm_src 0 1.5
rcm cm_src vcm 50
xdrp1 vrefp 0 cap_cmim w=30u l=30u
xdrp2 vrefp 0 cap_cmim w=30u l=30u
xdrn1 vrefn 0 cap_cmim w=30u l=30u
xdrn2 vrefn 0 cap_cmim w=30u l=30u
xdcm1 vcm 0 cap_cmim w=30u l=30u
xdcm2 vcm 0 cap_cmim w=30u l=30u

* one strobe after the operating point, through the strobe drivers
vclk clk_src 0 pulse(0 {dvdd} 2n 1n 1n 50n 100n)
rclk clk_src clk 50
xls clk strobe_sub dvdd avdd 0 level_up_strobe drive=0.75
xlf clk strobe_flash dvdd avdd 0 level_up_strobe drive=1

* sub-adc pair behind its mux gate, each with its own input
vhighp highp_src 0 1.625
rhighp highp_src highp 50
vhighn highn_src 0 1.375
rhighn highn_src highn 50
xmhp highp subhp avdd 0 avdd 0 tgate
xmhn highn subhn avdd 0 avdd 0 tgate
cwhp subhp 0 50f
cwhn subhn 0 50f
xcmp_high subhp subhn vrefp vrefn strobe_sub c_high avdd 0 comparator ratio=0.25

vlowp lowp_src 0 1.375
rlowp lowp_src lowp 50
vlown lown_src 0 1.625
rlown lown_src lown 50
xmlp lowp sublp avdd 0 avdd 0 tgate
xmln lown subln avdd 0 avdd 0 tgate
cwlp sublp 0 50f
cwln subln 0 50f
xcmp_low sublp subln vrefn vrefp strobe_sub c_low avdd 0 comparator ratio=0.25

* flash triple, each on its own output pair
vfhighp fhighp_src 0 1.75
rfhighp fhighp_src fhighp 50
vfhighn fhighn_src 0 1.25
rfhighn fhighn_src fhighn 50
xcmp_fhigh fhighp fhighn vrefp vrefn strobe_flash c_fhigh avdd 0 comparator ratio=0.5

vfmidp fmidp_src 0 1.5
rfmidp fmidp_src fmidp 50
vfmidn fmidn_src 0 1.5
rfmidn fmidn_src fmidn 50
xcmp_fmid fmidp fmidn vcm vcm strobe_flash c_fmid avdd 0 comparator ratio=0.5

vflowp flowp_src 0 1.25
rflowp flowp_src flowp 50
vflown flown_src 0 1.75
rflown flown_src flown 50
xcmp_flow flowp flown vrefn vrefp strobe_flash c_flow avdd 0 comparator ratio=0.5

* down-shifters, as the sequencer reads them
xd_high c_high bit_high dvdd 0 level_down
xd_low c_low bit_low dvdd 0 level_down
xd_fhigh c_fhigh bit_fhigh dvdd 0 level_down
xd_fmid c_fmid bit_fmid dvdd 0 level_down
xd_flow c_flow bit_flow dvdd 0 level_down

* sr latches cleared, so that none starts from its metastable point
.ic v(xcmp_high.q)=0 v(xcmp_high.qb)={vdd} v(xcmp_low.q)=0 v(xcmp_low.qb)={vdd}
.ic v(xcmp_fhigh.q)=0 v(xcmp_fhigh.qb)={vdd} v(xcmp_fmid.q)=0 v(xcmp_fmid.qb)={vdd}
.ic v(xcmp_flow.q)=0 v(xcmp_flow.qb)={vdd}
.options method=gear rshunt=1e12
.save v(bit_high) v(bit_low) v(bit_fhigh) v(bit_fmid) v(bit_flow) v(dvdd)

.control
option reltol=1e-3
set numdgt=10
echo "* model_comparator readings" > model_comparator.txt
setplot const
let ideal = vector(5)
let ideal[0] = 0.25
let ideal[1] = -0.25
let ideal[2] = 0.5
let ideal[3] = 0
let ideal[4] = -0.5
let lo = ideal - 0.1
let hi = ideal + 0.1
let mid = ideal
let out = 0*ideal
let complete = 1
let n = 0

* 6 halvings of a 200 mv window, one strobe each
let step = 0
while step < 6
  let mid = (lo + hi)/2
  let k = 0
  foreach name high low fhigh fmid flow
    let vp = 1.5 + mid[k]/2
    let vn = 1.5 - mid[k]/2
    alter v{$name}p dc = $&vp
    alter v{$name}n dc = $&vn
    let k = k + 1
  end
  tran 0.1n 12n
  let n = length(time) - 1
  let complete = complete & (time[n] gt 11.9n)
  let half = v(dvdd)[n]/2
  let out[0] = v(bit_high)[n] gt half
  let out[1] = v(bit_low)[n] gt half
  let out[2] = v(bit_fhigh)[n] gt half
  let out[3] = v(bit_fmid)[n] gt half
  let out[4] = v(bit_flow)[n] gt half
  let hi = out*mid + (1 - out)*hi
  let lo = out*lo + (1 - out)*mid
  let step = step + 1
end

* a threshold at an edge of the window, or a run that stopped, gives no reading
let inside = (lo gt ideal - 0.099) & (hi lt ideal + 0.099)
if complete & (vecmin(inside) gt 0)
  let threshold = (lo + hi)/2
  let cmp_sub_high = threshold[0]
  let cmp_sub_low = threshold[1]
  let cmp_flash_high = threshold[2]
  let cmp_flash_mid = threshold[3]
  let cmp_flash_low = threshold[4]
  print cmp_sub_high cmp_sub_low cmp_flash_high cmp_flash_mid cmp_flash_low >> model_comparator.txt
else
  echo "* no threshold: a comparator decided the same way across its window" >> model_comparator.txt
end
.endc
.end
