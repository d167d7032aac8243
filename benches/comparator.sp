comparator thresholds, decision time, kickback and input capacitance

* gear and a 1 tohm shunt on every node: without them some corners and mismatch samples stop
* with a too-small timestep
.option method=gear rshunt=1e12

* differential inputs of the five comparators: pre before 70 ns, d after
.param d_high = 0.25 d_low = -0.25 d_fhigh = 0.5 d_fmid = 0 d_flow = -0.5
.param pre_high = 0.25 pre_low = -0.25 pre_fhigh = 0.5 pre_fmid = 0 pre_flow = -0.5
.param d_kick = 0.1 pre_kick = 0.1
.param cin_strobe = 0

* supplies and references
* the decoupling also lets the operating point converge in every mismatch sample
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
xdecap1 avdd 0 cap_cmim w=30u l=30u
xdecap2 avdd 0 cap_cmim w=30u l=30u
xdecap3 avdd 0 cap_cmim w=30u l=30u
xdecap4 avdd 0 cap_cmim w=30u l=30u
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 1
xdecap5 dvdd 0 cap_cmim w=30u l=30u
xdecap6 dvdd 0 cap_cmim w=30u l=30u
vvrefp vrefp_s 0 2.0
rvrefp vrefp_s vrefp 50
vvrefn vrefn_s 0 1.0
rvrefn vrefn_s vrefn 50
vvcm vcm_s 0 1.5
rvcm vcm_s vcm 50

* strobes: sub-adc pair and flash triple, each from its own strobe driver
vclk clk_s 0 pulse(0 {dvdd} 2n 1n 1n 49n 100n)
rclk clk_s clk 50
xbs clk_sub clk dvdd 0 sg13g2_buf_1
xbf clk_flash clk dvdd 0 sg13g2_buf_1
xls clk_sub strobe_sub dvdd avdd 0 level_up_strobe drive=0.75
xlf clk_flash strobe_flash dvdd avdd 0 level_up_strobe drive=1

* comparators under test
vhp hp_s 0 pwl(0 {1.5+pre_high/2} 70n {1.5+pre_high/2} 71n {1.5+d_high/2})
rhp hp_s hp 50
vhn hn_s 0 pwl(0 {1.5-pre_high/2} 70n {1.5-pre_high/2} 71n {1.5-d_high/2})
rhn hn_s hn 50
xhigh hp hn vrefp vrefn strobe_sub out_high avdd 0 comparator ratio=0.25

vlp lp_s 0 pwl(0 {1.5+pre_low/2} 70n {1.5+pre_low/2} 71n {1.5+d_low/2})
rlp lp_s lp 50
vln ln_s 0 pwl(0 {1.5-pre_low/2} 70n {1.5-pre_low/2} 71n {1.5-d_low/2})
rln ln_s ln 50
xlow lp ln vrefn vrefp strobe_sub out_low avdd 0 comparator ratio=0.25

vfhp fhp_s 0 pwl(0 {1.5+pre_fhigh/2} 70n {1.5+pre_fhigh/2} 71n {1.5+d_fhigh/2})
rfhp fhp_s fhp 50
vfhn fhn_s 0 pwl(0 {1.5-pre_fhigh/2} 70n {1.5-pre_fhigh/2} 71n {1.5-d_fhigh/2})
rfhn fhn_s fhn 50
xfhigh fhp fhn vrefp vrefn strobe_flash out_fhigh avdd 0 comparator ratio=0.5

vfmp fmp_s 0 pwl(0 {1.5+pre_fmid/2} 70n {1.5+pre_fmid/2} 71n {1.5+d_fmid/2})
rfmp fmp_s fmp 50
vfmn fmn_s 0 pwl(0 {1.5-pre_fmid/2} 70n {1.5-pre_fmid/2} 71n {1.5-d_fmid/2})
rfmn fmn_s fmn 50
xfmid fmp fmn vcm vcm strobe_flash out_fmid avdd 0 comparator ratio=0.5

vflp flp_s 0 pwl(0 {1.5+pre_flow/2} 70n {1.5+pre_flow/2} 71n {1.5+d_flow/2})
rflp flp_s flp 50
vfln fln_s 0 pwl(0 {1.5-pre_flow/2} 70n {1.5-pre_flow/2} 71n {1.5-d_flow/2})
rfln fln_s fln 50
xflow flp fln vrefn vrefp strobe_flash out_flow avdd 0 comparator ratio=0.5

* next stage: down-shifter into a logic buffer
xdh out_high bit_high dvdd 0 level_down
xdl out_low bit_low dvdd 0 level_down
xdfh out_fhigh bit_fhigh dvdd 0 level_down
xdfm out_fmid bit_fmid dvdd 0 level_down
xdfl out_flow bit_flow dvdd 0 level_down
xgh buf_high bit_high dvdd 0 sg13g2_buf_1
xgl buf_low bit_low dvdd 0 sg13g2_buf_1
xgfh buf_fhigh bit_fhigh dvdd 0 sg13g2_buf_1
xgfm buf_fmid bit_fmid dvdd 0 sg13g2_buf_1
xgfl buf_flow bit_flow dvdd 0 sg13g2_buf_1

* sub-adc pair behind the mux gate, the residue source modelled as 1 kohm and 4 pf a side
* the pair sees 100 mV for the kickback figures, and xkhigh is also swept for its threshold
vkp kp_s 0 {1.5+d_kick/2}
xrkp kp_s kp 0 rppd w=2u l=7.7u
xckp1 kp 0 cap_cmim w=30u l=30u
xckp2 kp 0 cap_cmim w=30u l=30u
xckp3 kp 0 cap_cmim w=30u l=29.6u
vkn kn_s 0 {1.5-d_kick/2}
xrkn kn_s kn 0 rppd w=2u l=7.7u
xckn1 kn 0 cap_cmim w=30u l=30u
xckn2 kn 0 cap_cmim w=30u l=30u
xckn3 kn 0 cap_cmim w=30u l=29.6u
vmux mux_s 0 {vdd}
rmux mux_s mux 50
rmuxb 0 mux_b 50
xmnp kp mux cp 0 sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpp kp mux_b cp avdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmnn kn mux cn 0 sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpn kn mux_b cn avdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xkhigh cp cn vrefp vrefn strobe_sub out_khigh avdd 0 comparator ratio=0.25
xklow cp cn vrefn vrefp strobe_sub out_klow avdd 0 comparator ratio=0.25
xdkh out_khigh bit_khigh dvdd 0 level_down
xdkl out_klow bit_klow dvdd 0 level_down

* input capacitance, small-signal on inp with the strobe held
vcin cin_s 0 dc 1.5 ac 1
rcin cin_s cin 50
vcinn cinn_s 0 1.5
rcinn cinn_s cinn 50
vcs cs_s 0 {cin_strobe}
rcs cs_s cs 50
xcin cin cinn vrefp vrefn cs out_cin avdd 0 comparator ratio=0.25
xdcin out_cin bit_cin dvdd 0 level_down

.control
save all

* vectors that outlive each analysis are kept in the const plot
setplot const
let vdd = 3.3
let k = 0
let s = 0
let m = 0
let last = 0
let rising = 1
let ideal = vector(6)
let ideal[0] = 0.25
let ideal[1] = -0.25
let ideal[2] = 0.5
let ideal[3] = 0
let ideal[4] = -0.5
let ideal[5] = 0.25
let lo = ideal - 0.15
let hi = ideal + 0.15
let mid = ideal
let out = 0*vector(6)
let toggled = 0*vector(6)
let ok = 0
let threshold = ideal
let d = ideal
let pre = ideal
let decided = 1
let complete = 1
let decision_ns = 0
let level_down_ns = 0
let kick_ok = 0
let kick_mv = 0
let kick_cm_mv = 0
let kick_in_mv = 0
let kick_settle_ns = 0
let kick_end_uv = 0
let cin_reset = 0
let cin_eval = 0
let idle_eval_na = 0
let idle_reset_na = 0

* each run reads the second strobe, so the comparator starts from a 50 ns reset as in the converter
* the sweep ends must give 0 below and 1 above, or the comparator did not toggle
let k = 0
foreach name high low fhigh fmid flow kick
  let s = lo[k]
  alterparam d_$name = $&s
  alterparam pre_$name = $&s
  let k = k + 1
end
reset
setplot const
let ok = 0
tran 0.5n 115n
let ok = time[length(time) - 1] gt 114.9n
let complete = complete & ok
let vdd = v(avdd_s)[0]
let last = length(time) - 1
let toggled[0] = v(out_high)[last] lt 0.1*vdd
let toggled[1] = v(out_low)[last] lt 0.1*vdd
let toggled[2] = v(out_fhigh)[last] lt 0.1*vdd
let toggled[3] = v(out_fmid)[last] lt 0.1*vdd
let toggled[4] = v(out_flow)[last] lt 0.1*vdd
let toggled[5] = v(out_khigh)[last] lt 0.1*vdd

let k = 0
foreach name high low fhigh fmid flow kick
  let s = hi[k]
  alterparam d_$name = $&s
  alterparam pre_$name = $&s
  let k = k + 1
end
reset
setplot const
let ok = 0
tran 0.5n 115n
let ok = time[length(time) - 1] gt 114.9n
let complete = complete & ok
let last = length(time) - 1
let toggled[0] = toggled[0] & (v(out_high)[last] gt 0.9*vdd)
let toggled[1] = toggled[1] & (v(out_low)[last] gt 0.9*vdd)
let toggled[2] = toggled[2] & (v(out_fhigh)[last] gt 0.9*vdd)
let toggled[3] = toggled[3] & (v(out_fmid)[last] gt 0.9*vdd)
let toggled[4] = toggled[4] & (v(out_flow)[last] gt 0.9*vdd)
let toggled[5] = toggled[5] & (v(out_khigh)[last] gt 0.9*vdd)

* bisection, 15 halvings of 300 mV
repeat 15
  let mid = (lo + hi)/2
  let k = 0
  foreach name high low fhigh fmid flow kick
    let s = mid[k]
    alterparam d_$name = $&s
    alterparam pre_$name = $&s
    let k = k + 1
  end
  reset
  setplot const
  let ok = 0
  tran 0.5n 115n
  let ok = time[length(time) - 1] gt 114.9n
  let complete = complete & ok
  let last = length(time) - 1
  let out[0] = v(out_high)[last] gt vdd/2
  let out[1] = v(out_low)[last] gt vdd/2
  let out[2] = v(out_fhigh)[last] gt vdd/2
  let out[3] = v(out_fmid)[last] gt vdd/2
  let out[4] = v(out_flow)[last] gt vdd/2
  let out[5] = v(out_khigh)[last] gt vdd/2
  let hi = out*mid + (1 - out)*hi
  let lo = out*lo + (1 - out)*mid
end
let threshold = (lo + hi)/2

* decision with 1 mV overdrive after a decision 50 mV on the other side
alterparam d_kick = 0.1
let rising = 1
foreach edge rise fall
  let pre = threshold - 0.05*(2*rising - 1)
  let d = threshold + 0.001*(2*rising - 1)
  let k = 0
  foreach name high low fhigh fmid flow
    let s = d[k]
    alterparam d_$name = $&s
    let s = pre[k]
    alterparam pre_$name = $&s
    let k = k + 1
  end
  reset
  setplot const
  let ok = 0
  tran 0.2n 200n
  let ok = time[length(time) - 1] gt 199.9n
  let complete = complete & ok
  let vh = vdd/2
  let dh = v(dvdd_s)[0]/2
  let settled = 0.9*vdd*rising + 0.1*vdd*(1 - rising)
  let last = length(time) - 1
  let final = vector(5)
  let final[0] = v(out_high)[last]
  let final[1] = v(out_low)[last]
  let final[2] = v(out_fhigh)[last]
  let final[3] = v(out_fmid)[last]
  let final[4] = v(out_flow)[last]
  if rising
    let decided = decided & (vecmin(final) gt 0.9*vdd)
  else
    let decided = decided & (vecmax(final) lt 0.1*vdd)
  end
  meas tran t_sub when v(strobe_sub)=$&vh rise=2
  meas tran t_flash when v(strobe_flash)=$&vh rise=2
  meas tran t_high when v(out_high)=$&settled $edge=1 from=100n
  meas tran t_low when v(out_low)=$&settled $edge=1 from=100n
  meas tran t_fhigh when v(out_fhigh)=$&settled $edge=1 from=100n
  meas tran t_fmid when v(out_fmid)=$&settled $edge=1 from=100n
  meas tran t_flow when v(out_flow)=$&settled $edge=1 from=100n
  let slowest = max(max(t_high, t_low) - t_sub, max(max(t_fhigh, t_fmid), t_flow) - t_flash)
  let decision_ns = max(decision_ns, slowest*1e9)
  meas tran c_high when v(out_high)=$&vh $edge=1 from=100n
  meas tran b_high when v(bit_high)=$&dh $edge=1 from=100n
  let level_down_ns = max(level_down_ns, (b_high - c_high)*1e9)

  * kickback of the sub-adc pair at the second strobe, which sees 100 mV
  * The tail turns on well below half swing, so the baseline is taken 2 ns before t_sub. The
  * settling time is the last time the differential deviation at the 4 pf node falls through
  * 0.1 mV, and 0 when it never reaches it.
  if rising
    let kd = v(kp) - v(kn)
    let kc = (v(kp) + v(kn))/2
    let ki = v(cp) - v(cn)
    let t_base = t_sub - 2n
    meas tran kd0 find kd at=$&t_base
    meas tran kc0 find kc at=$&t_base
    meas tran ki0 find ki at=$&t_base
    let kd_dev = abs(kd - kd0)
    let kc_dev = abs(kc - kc0)
    let ki_dev = abs(ki - ki0)
    let t_end = t_sub + 45n
    meas tran kd_peak max kd_dev from=$&t_base to=$&t_end
    meas tran kc_peak max kc_dev from=$&t_base to=$&t_end
    meas tran ki_peak max ki_dev from=$&t_base to=$&t_end
    meas tran kd_end find kd_dev at=$&t_end
    let kd_last = t_sub
    if kd_peak gt 1e-4
      meas tran kd_last when kd_dev=1e-4 fall=last from=$&t_sub to=$&t_end
    end
    let kh = v(out_khigh)[last]
    let kl = v(out_klow)[last]
    let kick_ok = (kh lt 0.1*vdd) & (kl gt 0.9*vdd)
    let kick_mv = kd_peak*1000
    let kick_cm_mv = kc_peak*1000
    let kick_in_mv = ki_peak*1000
    let kick_settle_ns = (kd_last - t_sub)*1e9
    let kick_end_uv = kd_end*1e6

    * supply current of all comparators and strobe drivers, after the decision and in reset
    let t_quiet = t_sub + 20n
    let t_quiet_end = t_sub + 40n
    meas tran i_eval avg i(vavdd) from=$&t_quiet to=$&t_quiet_end
    meas tran i_reset avg i(vavdd) from=175n to=198n
    let idle_eval_na = -i_eval*1e9
    let idle_reset_na = -i_reset*1e9
  end
  let rising = 0
end

* input capacitance at 1 MHz, in reset and after a decision
op
ac lin 1 1meg 1meg
let cin_reset = -imag(i(vcin))/(2*pi*1e6)*1e15
alterparam cin_strobe = 3.3
reset
op
ac lin 1 1meg 1meg
let cin_eval = -imag(i(vcin))/(2*pi*1e6)*1e15

* figures
* a tran that failed or stopped early has no decision to read, so nothing is printed
if complete eq 0
  let toggled = 0*toggled
end
let m = threshold[0]*1000
if toggled[0]
  echo "threshold_high_mv = $&m"
end
let m = threshold[1]*1000
if toggled[1]
  echo "threshold_low_mv = $&m"
end
let m = threshold[2]*1000
if toggled[2]
  echo "threshold_flash_mv = $&m"
end
let m = threshold[3]*1000
if toggled[3]
  echo "offset_mv = $&m"
end
let m = threshold[4]*1000
if toggled[4]
  echo "threshold_flash_low_mv = $&m"
end
let m = threshold[5]*1000
if toggled[5]
  echo "threshold_mux_mv = $&m"
end
if (vecmin(toggled) gt 0) & decided & kick_ok & complete & (cin_reset gt 0)
  echo "decision_ns = $&decision_ns"
  echo "level_down_ns = $&level_down_ns"
  echo "kickback_mv = $&kick_mv"
  echo "kickback_cm_mv = $&kick_cm_mv"
  echo "kickback_input_mv = $&kick_in_mv"
  echo "kickback_settle_ns = $&kick_settle_ns"
  echo "kickback_end_uv = $&kick_end_uv"
  echo "cin_reset_ff = $&cin_reset"
  echo "cin_eval_ff = $&cin_eval"
  echo "idle_eval_na = $&idle_eval_na"
  echo "idle_reset_na = $&idle_reset_na"
else
  echo "comparator did not decide"
end
.endc

.end
