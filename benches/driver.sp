switch driver flavours, break-before-make and ordering

* supplies
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
cavdd avdd 0 5p
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 1
cdvdd dvdd 0 2p
vlogic logic_s 0 {dvdd}
rlogic logic_s logic 1
clogic logic 0 2p
vsig sig_s 0 1.5
rsig sig_s sig 50
vfar far_s 0 1.5
rfar far_s far 50

* logic inputs, one source a driver so that each pair gets its own 0.5 ns of adverse skew
* 60 ns: group o opens, group c closes 0.5 ns early and the reset opens 0.5 ns before group c
* 120 ns: group c opens, group o closes 0.5 ns early
* 180 ns: group o opens, its top-plate input 0.5 ns after the bottom-plate one
* 240 ns: group c opens the same way
vto to_s 0 pwl(0 0 2n 0 3n {dvdd} 60n {dvdd} 61n 0 119.5n 0 120.5n {dvdd} 180.5n {dvdd} 181.5n 0)
rto to_s to_in 50
vbo bo_s 0 pwl(0 0 2n 0 3n {dvdd} 60n {dvdd} 61n 0 119.5n 0 120.5n {dvdd} 180n {dvdd} 181n 0)
rbo bo_s bo_in 50
vtc tc_s 0 pwl(0 0 59.5n 0 60.5n {dvdd} 120n {dvdd} 121n 0 179.5n 0 180.5n {dvdd} 240.5n {dvdd} 241.5n 0)
rtc tc_s tc_in 50
vbc bc_s 0 pwl(0 0 59.5n 0 60.5n {dvdd} 120n {dvdd} 121n 0 179.5n 0 180.5n {dvdd} 240n {dvdd} 241n 0)
rbc bc_s bc_in 50
vr r_s 0 pwl(0 0 59n 0 60n {dvdd} 120n {dvdd} 121n 0)
rr r_s r_in 50

* group o: top-plate and bottom-plate flavours
xbuf_to in_to to_in logic 0 sg13g2_buf_1
xtop_open in_to on_to onb_to dvdd avdd 0 level_up
xload_to1 sig far on_to onb_to avdd 0 tgate nn=12 np=24
xload_to2 sig far on_to onb_to avdd 0 tgate nn=12 np=24
cwire_to on_to 0 50f
cwire_tob onb_to 0 50f

* the bottom-plate driver of group o has its own supplies for the energy figure
vavdd_e avdd_e_s 0 {vdd}
ravdd_e avdd_e_s avdd_e 1
cavdd_e avdd_e 0 5p
vdvdd_e dvdd_e_s 0 {dvdd}
rdvdd_e dvdd_e_s dvdd_e 1
cdvdd_e dvdd_e 0 2p
xbuf_bo in_bo bo_in logic 0 sg13g2_buf_1
xbottom_open in_bo on_bo onb_bo dvdd_e avdd_e 0 level_up late_off=1
xload_bo1 sig far on_bo onb_bo avdd_e 0 tgate nn=16 np=32
xload_bo2 sig far on_bo onb_bo avdd_e 0 tgate nn=16 np=32
cwire_bo on_bo 0 50f
cwire_bob onb_bo 0 50f

* group c: top-plate, bottom-plate and reset flavours
xbuf_tc in_tc tc_in logic 0 sg13g2_buf_1
xtop_close in_tc on_tc onb_tc dvdd avdd 0 level_up
xload_tc1 sig far on_tc onb_tc avdd 0 tgate nn=12 np=24
xload_tc2 sig far on_tc onb_tc avdd 0 tgate nn=12 np=24
cwire_tc on_tc 0 50f
cwire_tcb onb_tc 0 50f

xbuf_bc in_bc bc_in logic 0 sg13g2_buf_1
xbottom_close in_bc on_bc onb_bc dvdd avdd 0 level_up late_off=1
xload_bc1 sig far on_bc onb_bc avdd 0 tgate nn=16 np=32
xload_bc2 sig far on_bc onb_bc avdd 0 tgate nn=16 np=32
cwire_bc on_bc 0 50f
cwire_bcb onb_bc 0 50f

* outputs swapped as in adc_core: the reset switch opens through the turn-on delay
xbuf_r in_r r_in logic 0 sg13g2_buf_1
xreset in_r on_r onb_r dvdd avdd 0 level_up late_on=1 drive=0.25
xload_r sig far onb_r on_r avdd 0 tgate
cwire_r on_r 0 50f
cwire_rb onb_r 0 50f

* threshold replicas
* a switch device conducts once it passes 100 na per square with 0.1 v across it, its source
* at the worst signal level (nmos 1.0 v, pmos 2.0 v) and its body where the switch has it
vgn gn 0 0
vsn sn 0 1.0
vdn dn 0 1.1
xrn dn gn sn 0 sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
vgp gp 0 0
vsp sp 0 2.0
vdp dp 0 1.9
xrp dp gp sp avdd sg13_hv_pmos w=16u l=0.4u ng=4 ad=3.04p as=4.24p pd=19.04u ps=28.24u

.control
save v(in_to) v(on_to) v(onb_to) v(in_bo) v(on_bo) v(onb_bo) v(in_tc) v(on_tc) v(onb_tc)
+ v(in_bc) v(on_bc) v(onb_bc) v(in_r) v(on_r) v(onb_r)
+ i(vavdd) i(vdvdd) i(vavdd_e) i(vdvdd_e) v(avdd_s) v(dvdd_s) i(vdn) i(vdp)

* a failed measure keeps the value it had, so every one starts at 1e30 and is checked

* gate thresholds
dc vgn 0 3.6 0.002
let vth_n = 1e30
meas dc vth_n when i(vdn)=-1.778e-6 fall=1
set vthn = "$&vth_n"
dc vgp 0 3.6 0.002
let vth_p = 1e30
meas dc vth_p when i(vdp)=4.0e-6 fall=1
set vthp = "$&vth_p"

tran 10p 265n
let vdd = v(avdd_s)[0]
let dvdd = v(dvdd_s)[0]
let vh = vdd/2
let ih = dvdd/2
let v10 = 0.1*vdd
let v90 = 0.9*vdd

set names = ( to_n_off1 to_p_off1 bo_n_off1 bo_p_off1 tc_n_on1 tc_p_on1 bc_n_on1 bc_p_on1 )
set names = ( $names tc_n_off2 tc_p_off2 bc_n_off2 bc_p_off2 to_n_on2 to_p_on2 bo_n_on2 bo_p_on2 )
set names = ( $names to_n_off3 to_p_off3 bo_start3 bob_start3 tc_n_off4 tc_p_off4 bc_start4 bcb_start4 )
set names = ( $names r_n_open r_p_open )
set names = ( $names in_tc_r in_bc_r in_r_r on_tc_r onb_tc_f on_bc_r onb_bc_f on_r_r onb_r_f )
set names = ( $names in_to_f in_bo_f in_r_f on_to_f onb_to_r on_bo_f onb_bo_r on_r_f onb_r_r )
set names = ( $names in_to_r in_bo_r on_to_r onb_to_f on_bo_r onb_bo_f )
set names = ( $names e_to_f e_to_r e_tob_f e_tob_r e_bo_f e_bo_r e_bob_f e_bob_r )
set names = ( $names idle_a1 idle_d1 idle_a2 idle_d2 q_avdd q_dvdd )
set flavours = ( to bo tc bc r )
foreach s $flavours
  set names = ( $names on1_$s onb1_$s on2_$s onb2_$s )
end
foreach s to bo tc bc
  set names = ( $names on3_$s onb3_$s on4_$s onb4_$s )
end
foreach name $names
  let $name = 1e30
end

* edge 1: group o opens, group c closes
meas tran to_n_off1 when v(on_to)=$vthn fall=1 from=59n
meas tran to_p_off1 when v(onb_to)=$vthp rise=1 from=59n
meas tran bo_n_off1 when v(on_bo)=$vthn fall=1 from=59n
meas tran bo_p_off1 when v(onb_bo)=$vthp rise=1 from=59n
meas tran tc_n_on1 when v(on_tc)=$vthn rise=1 from=59n
meas tran tc_p_on1 when v(onb_tc)=$vthp fall=1 from=59n
meas tran bc_n_on1 when v(on_bc)=$vthn rise=1 from=59n
meas tran bc_p_on1 when v(onb_bc)=$vthp fall=1 from=59n

* edge 2: group c opens, group o closes
meas tran tc_n_off2 when v(on_tc)=$vthn fall=1 from=119n
meas tran tc_p_off2 when v(onb_tc)=$vthp rise=1 from=119n
meas tran bc_n_off2 when v(on_bc)=$vthn fall=1 from=119n
meas tran bc_p_off2 when v(onb_bc)=$vthp rise=1 from=119n
meas tran to_n_on2 when v(on_to)=$vthn rise=1 from=119n
meas tran to_p_on2 when v(onb_to)=$vthp fall=1 from=119n
meas tran bo_n_on2 when v(on_bo)=$vthn rise=1 from=119n
meas tran bo_p_on2 when v(onb_bo)=$vthp fall=1 from=119n

* edges 3 and 4: top plate fully off, bottom-plate gates leaving their rails
meas tran to_n_off3 when v(on_to)=$vthn fall=1 from=179n
meas tran to_p_off3 when v(onb_to)=$vthp rise=1 from=179n
meas tran bo_start3 when v(on_bo)=$&v90 fall=1 from=179n
meas tran bob_start3 when v(onb_bo)=$&v10 rise=1 from=179n
meas tran tc_n_off4 when v(on_tc)=$vthn fall=1 from=239n
meas tran tc_p_off4 when v(onb_tc)=$vthp rise=1 from=239n
meas tran bc_start4 when v(on_bc)=$&v90 fall=1 from=239n
meas tran bcb_start4 when v(onb_bc)=$&v10 rise=1 from=239n

* reset switch opening, its nmos gate on onb_r
meas tran r_n_open when v(onb_r)=$vthn fall=1 from=59n
meas tran r_p_open when v(on_r)=$vthp rise=1 from=59n

* turn-on at edge 1
meas tran in_tc_r when v(in_tc)=$&ih rise=1 from=59n
meas tran in_bc_r when v(in_bc)=$&ih rise=1 from=59n
meas tran in_r_r when v(in_r)=$&ih rise=1 from=59n
meas tran on_tc_r when v(on_tc)=$&vh rise=1 from=59n
meas tran onb_tc_f when v(onb_tc)=$&vh fall=1 from=59n
meas tran on_bc_r when v(on_bc)=$&vh rise=1 from=59n
meas tran onb_bc_f when v(onb_bc)=$&vh fall=1 from=59n
meas tran on_r_r when v(on_r)=$&vh rise=1 from=59n
meas tran onb_r_f when v(onb_r)=$&vh fall=1 from=59n

* turn-off, edge 1 for group o and edge 2 for the reset flavour
meas tran in_to_f when v(in_to)=$&ih fall=1 from=59n
meas tran in_bo_f when v(in_bo)=$&ih fall=1 from=59n
meas tran in_r_f when v(in_r)=$&ih fall=1 from=119n
meas tran on_to_f when v(on_to)=$&vh fall=1 from=59n
meas tran onb_to_r when v(onb_to)=$&vh rise=1 from=59n
meas tran on_bo_f when v(on_bo)=$&vh fall=1 from=59n
meas tran onb_bo_r when v(onb_bo)=$&vh rise=1 from=59n
meas tran on_r_f when v(on_r)=$&vh fall=1 from=119n
meas tran onb_r_r when v(onb_r)=$&vh rise=1 from=119n

* group o, both edges
meas tran in_to_r when v(in_to)=$&ih rise=1 from=119n
meas tran in_bo_r when v(in_bo)=$&ih rise=1 from=119n
meas tran on_to_r when v(on_to)=$&vh rise=1 from=119n
meas tran onb_to_f when v(onb_to)=$&vh fall=1 from=119n
meas tran on_bo_r when v(on_bo)=$&vh rise=1 from=119n
meas tran onb_bo_f when v(onb_bo)=$&vh fall=1 from=119n

* 10-90 % edges
meas tran e_to_f trig v(on_to) val=$&v90 fall=1 td=59n targ v(on_to) val=$&v10 fall=1 td=59n
meas tran e_tob_r trig v(onb_to) val=$&v10 rise=1 td=59n targ v(onb_to) val=$&v90 rise=1 td=59n
meas tran e_to_r trig v(on_to) val=$&v10 rise=1 td=119n targ v(on_to) val=$&v90 rise=1 td=119n
meas tran e_tob_f trig v(onb_to) val=$&v90 fall=1 td=119n targ v(onb_to) val=$&v10 fall=1 td=119n
meas tran e_bo_f trig v(on_bo) val=$&v90 fall=1 td=59n targ v(on_bo) val=$&v10 fall=1 td=59n
meas tran e_bob_r trig v(onb_bo) val=$&v10 rise=1 td=59n targ v(onb_bo) val=$&v90 rise=1 td=59n
meas tran e_bo_r trig v(on_bo) val=$&v10 rise=1 td=119n targ v(on_bo) val=$&v90 rise=1 td=119n
meas tran e_bob_f trig v(onb_bo) val=$&v90 fall=1 td=119n targ v(onb_bo) val=$&v10 fall=1 td=119n

* idle current in both states, and the charge of one opening and one closing of xbottom_open
meas tran idle_a1 avg i(vavdd) from=45n to=58n
meas tran idle_d1 avg i(vdvdd) from=45n to=58n
meas tran idle_a2 avg i(vavdd) from=105n to=118n
meas tran idle_d2 avg i(vdvdd) from=105n to=118n
meas tran q_avdd integ i(vavdd_e) from=50n to=145n
meas tran q_dvdd integ i(vdvdd_e) from=50n to=145n

* settled levels in both states
foreach s $flavours
  meas tran on1_$s find v(on_$s) at=58n
  meas tran onb1_$s find v(onb_$s) at=58n
  meas tran on2_$s find v(on_$s) at=118n
  meas tran onb2_$s find v(onb_$s) at=118n
end
foreach s to bo tc bc
  meas tran on3_$s find v(on_$s) at=238n
  meas tran onb3_$s find v(onb_$s) at=238n
  meas tran on4_$s find v(on_$s) at=264n
  meas tran onb4_$s find v(onb_$s) at=264n
end

let ran = ($vthn lt 1e29) & ($vthp lt 1e29)
foreach name $names
  if $name gt 1e29
    echo "measure $name did not run"
    let ran = 0
  end
end

* group o is closed at 58 ns and open at 118 ns, group c the reverse; group o is open at 238 ns
* and 264 ns, group c closed at 238 ns and open at 264 ns
let switched = time[length(time) - 1] gt 264.9n
foreach s to bo
  let switched = switched & (on1_$s gt 0.95*vdd) & (onb1_$s lt 0.05*vdd)
  let switched = switched & (on2_$s lt 0.05*vdd) & (onb2_$s gt 0.95*vdd)
end
foreach s tc bc r
  let switched = switched & (on1_$s lt 0.05*vdd) & (onb1_$s gt 0.95*vdd)
  let switched = switched & (on2_$s gt 0.95*vdd) & (onb2_$s lt 0.05*vdd)
end
foreach s to bo tc bc
  let switched = switched & (on4_$s lt 0.05*vdd) & (onb4_$s gt 0.95*vdd)
end
foreach s to bo
  let switched = switched & (on3_$s lt 0.05*vdd) & (onb3_$s gt 0.95*vdd)
end
foreach s tc bc
  let switched = switched & (on3_$s gt 0.95*vdd) & (onb3_$s lt 0.05*vdd)
end

if (ran & switched)
  * each ordered pair, opening flavour first, over both edges; closing inputs 0.5 ns early
  let open_to1 = max(to_n_off1, to_p_off1)
  let open_bo1 = max(bo_n_off1, bo_p_off1)
  let close_tc1 = min(tc_n_on1, tc_p_on1)
  let close_bc1 = min(bc_n_on1, bc_p_on1)
  let open_tc2 = max(tc_n_off2, tc_p_off2)
  let open_bc2 = max(bc_n_off2, bc_p_off2)
  let close_to2 = min(to_n_on2, to_p_on2)
  let close_bo2 = min(bo_n_on2, bo_p_on2)
  let bbm_top_top_ns = min(close_tc1 - open_to1, close_to2 - open_tc2)*1e9
  let bbm_top_bottom_ns = min(close_bc1 - open_to1, close_bo2 - open_tc2)*1e9
  let bbm_bottom_top_ns = min(close_tc1 - open_bo1, close_to2 - open_bc2)*1e9
  let bbm_bottom_bottom_ns = min(close_bc1 - open_bo1, close_bo2 - open_bc2)*1e9
  let bbm_gap_ns = min(min(bbm_top_top_ns, bbm_top_bottom_ns), min(bbm_bottom_top_ns, bbm_bottom_bottom_ns))

  * top-plate gate fully off to the first bottom-plate gate leaving its rail, top input 0.5 ns late
  let open_to3 = max(to_n_off3, to_p_off3)
  let open_tc4 = max(tc_n_off4, tc_p_off4)
  let order3 = min(bo_start3, bob_start3) - open_to3
  let order4 = min(bc_start4, bcb_start4) - open_tc4
  let order_gap_ns = min(order3, order4)*1e9

  * top-plate and bottom-plate switches fully closed to the first reset device turning off,
  * reset input 0.5 ns early
  let closed1 = max(max(tc_n_on1, tc_p_on1), max(bc_n_on1, bc_p_on1))
  let reset_gap_ns = (min(r_n_open, r_p_open) - closed1)*1e9

  let turn_on_top_ns = (max(on_tc_r, onb_tc_f) - in_tc_r)*1e9
  let turn_on_bottom_ns = (max(on_bc_r, onb_bc_f) - in_bc_r)*1e9
  let turn_on_reset_ns = (max(on_r_r, onb_r_f) - in_r_r)*1e9
  let turn_off_top_ns = (max(on_to_f, onb_to_r) - in_to_f)*1e9
  let turn_off_bottom_ns = (max(on_bo_f, onb_bo_r) - in_bo_f)*1e9
  let turn_off_reset_ns = (max(on_r_f, onb_r_r) - in_r_f)*1e9

  let edge_to = max(max(e_to_f, e_to_r), max(e_tob_f, e_tob_r))
  let edge_bo = max(max(e_bo_f, e_bo_r), max(e_bob_f, e_bob_r))
  let edge_ns = max(edge_to, edge_bo)*1e9

  let skew_to = max(abs(on_to_f - onb_to_r), abs(on_to_r - onb_to_f))
  let skew_bo = max(abs(on_bo_f - onb_bo_r), abs(on_bo_r - onb_bo_f))
  let skew_ns = max(skew_to, skew_bo)*1e9

  * five drivers on the shared supplies
  let energy_toggle_pj = -(q_avdd*vdd + q_dvdd*dvdd)/2*1e12
  let idle_na = -max(idle_a1 + idle_d1, idle_a2 + idle_d2)/5*1e9

  echo "vth_n_v = $vthn"
  echo "vth_p_v = $vthp"
  echo "bbm_gap_ns = $&bbm_gap_ns"
  echo "bbm_top_top_ns = $&bbm_top_top_ns"
  echo "bbm_top_bottom_ns = $&bbm_top_bottom_ns"
  echo "bbm_bottom_top_ns = $&bbm_bottom_top_ns"
  echo "bbm_bottom_bottom_ns = $&bbm_bottom_bottom_ns"
  echo "order_gap_ns = $&order_gap_ns"
  echo "reset_gap_ns = $&reset_gap_ns"
  echo "turn_on_top_ns = $&turn_on_top_ns"
  echo "turn_on_bottom_ns = $&turn_on_bottom_ns"
  echo "turn_on_reset_ns = $&turn_on_reset_ns"
  echo "turn_off_top_ns = $&turn_off_top_ns"
  echo "turn_off_bottom_ns = $&turn_off_bottom_ns"
  echo "turn_off_reset_ns = $&turn_off_reset_ns"
  echo "edge_ns = $&edge_ns"
  echo "skew_ns = $&skew_ns"
  echo "energy_toggle_pj = $&energy_toggle_pj"
  echo "idle_na = $&idle_na"
else
  echo "no figures: a driver did not switch or a measure did not run"
end
.endc

.end
