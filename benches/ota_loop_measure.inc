* probe block of one network: series voltage and shunt current injection on both summing-node
* branches, at the tail gate and at each booster output, 1 GH dc paths for the summing nodes and
* the cmfb node. The cmfb node is held at the level that the switched capacitors settle to,
* clamped so that the operating point cannot latch through an off switch.
.subckt probes sump sumn inn inp cmo tg outp outn vcmi vcm vbn bnp gnp bnn gnn bpp gpp bpn gpn
vzp inn sump dc 0 ac 0
vzn inp sumn dc 0 ac 0
izp 0 inn dc 0 ac 0
izn 0 inp dc 0 ac 0
lsp sump vcmi 1e9
lsn sumn vcmi 1e9

vzc tg cmo dc 0 ac 0
izc 0 tg dc 0 ac 0
bcm hold 0 v = min(max((v(outp)+v(outn))/2 - v(vcm) + v(vbn), 0.3), 2.0)
lcm hold cmo 1e9

vbnp gnp bnp dc 0 ac 0
vbnn gnn bnn dc 0 ac 0
vbpp gpp bpp dc 0 ac 0
vbpn gpn bpn dc 0 ac 0
ibnp 0 gnp dc 0 ac 0
ibnn 0 gnn dc 0 ac 0
ibpp 0 gpp dc 0 ac 0
ibpn 0 gpn dc 0 ac 0
.ends

* Loop gains by double injection: tv from the voltage run, ti from the current run, and
* t = (tv ti - 1)/(tv + ti + 2), which holds for any loading on either side of the probe.
* Negative feedback reads t > 0 at 100 Hz; a loop with gain above 0 dB there whose phase is off
* by more than 90 degrees has its feedback reversed and ends the run with an error. A loop under
* 0 dB at 100 Hz has no sign to read and no 0 dB crossing, so it withholds its kind's figure.
.control
set networks = ( s0a s1b s2a s37a s37b s89a s89b )
set amplifying = ( s1b s2a s37a s37b s89a s89b )

* The extracted array couples each of its nets to every other one, and with seven networks Newton
* then stalls short of reltol 1e-4 and gmin stepping fails; at 1e-3 it converges in about 20
* iterations and the outputs move by about 2 mV.
option reltol=1e-3
foreach n $networks
  save v(x{$n}.outp) v(x{$n}.outn) v(x{$n}.sump) v(x{$n}.sumn) v(x{$n}.inp) v(x{$n}.inn)
  save v(x{$n}.cmo) v(x{$n}.tg) v.x{$n}.xp.vzp#branch v.x{$n}.xp.vzn#branch v.x{$n}.xp.vzc#branch
  save v(x{$n}.bnp) v(x{$n}.gnp) v(x{$n}.bnn) v(x{$n}.gnn) v(x{$n}.bpp) v(x{$n}.gpp) v(x{$n}.bpn) v(x{$n}.gpn)
  save v.x{$n}.xp.vbnp#branch v.x{$n}.xp.vbnn#branch v.x{$n}.xp.vbpp#branch v.x{$n}.xp.vbpn#branch
end
op

* operating point: every output within 1.2 V to 1.8 V, else no figure
let ok = 1
foreach n $networks
  let vp = 0
  let vn = 0
  let vp = v(x{$n}.outp)
  let vn = v(x{$n}.outn)
  echo "operating point $n: outp $&vp V, outn $&vn V"
  if vp < 1.2 or vp > 1.8 or vn < 1.2 or vn > 1.8
    let ok = 0
  end
end

if ok = 0
  echo "an output lies outside 1.2 V to 1.8 V: no figures"
else
  * Three pairs of runs, each exciting one differential and one common-mode loop, which a
  * symmetric network keeps apart: the outer loops, then the n-booster differential loop with
  * the p-booster common-mode loop, then the reverse.
  foreach n $networks
    alter @v.x{$n}.xp.vzp[acmag]=1
    alter @v.x{$n}.xp.vzn[acmag]=-1
    alter @v.x{$n}.xp.vzc[acmag]=1
  end
  ac dec 20 100 10g
  foreach n $networks
    alter @v.x{$n}.xp.vzp[acmag]=0
    alter @v.x{$n}.xp.vzn[acmag]=0
    alter @v.x{$n}.xp.vzc[acmag]=0
    alter @i.x{$n}.xp.izp[acmag]=1
    alter @i.x{$n}.xp.izn[acmag]=-1
    alter @i.x{$n}.xp.izc[acmag]=1
  end
  ac dec 20 100 10g
  foreach n $networks
    alter @i.x{$n}.xp.izp[acmag]=0
    alter @i.x{$n}.xp.izn[acmag]=0
    alter @i.x{$n}.xp.izc[acmag]=0
    alter @v.x{$n}.xp.vbnp[acmag]=1
    alter @v.x{$n}.xp.vbnn[acmag]=-1
    alter @v.x{$n}.xp.vbpp[acmag]=1
    alter @v.x{$n}.xp.vbpn[acmag]=1
  end
  ac dec 20 100 10g
  foreach n $networks
    alter @v.x{$n}.xp.vbnp[acmag]=0
    alter @v.x{$n}.xp.vbnn[acmag]=0
    alter @v.x{$n}.xp.vbpp[acmag]=0
    alter @v.x{$n}.xp.vbpn[acmag]=0
    alter @i.x{$n}.xp.ibnp[acmag]=1
    alter @i.x{$n}.xp.ibnn[acmag]=-1
    alter @i.x{$n}.xp.ibpp[acmag]=1
    alter @i.x{$n}.xp.ibpn[acmag]=1
  end
  ac dec 20 100 10g
  foreach n $networks
    alter @i.x{$n}.xp.ibnp[acmag]=0
    alter @i.x{$n}.xp.ibnn[acmag]=0
    alter @i.x{$n}.xp.ibpp[acmag]=0
    alter @i.x{$n}.xp.ibpn[acmag]=0
    alter @v.x{$n}.xp.vbnp[acmag]=1
    alter @v.x{$n}.xp.vbnn[acmag]=1
    alter @v.x{$n}.xp.vbpp[acmag]=1
    alter @v.x{$n}.xp.vbpn[acmag]=-1
  end
  ac dec 20 100 10g
  foreach n $networks
    alter @v.x{$n}.xp.vbnp[acmag]=0
    alter @v.x{$n}.xp.vbnn[acmag]=0
    alter @v.x{$n}.xp.vbpp[acmag]=0
    alter @v.x{$n}.xp.vbpn[acmag]=0
    alter @i.x{$n}.xp.ibnp[acmag]=1
    alter @i.x{$n}.xp.ibnn[acmag]=1
    alter @i.x{$n}.xp.ibpp[acmag]=1
    alter @i.x{$n}.xp.ibpn[acmag]=-1
  end
  ac dec 20 100 10g

  * loop gains of every network, in the last run's plot
  foreach n $networks
    * outer differential loop; the p-side summing node drives ota inn
    let tv = -(ac1.x{$n}.sump - ac1.x{$n}.sumn)/(ac1.x{$n}.inn - ac1.x{$n}.inp)
    let bp = ac2.v.x{$n}.xp.vzp#branch
    let bn = ac2.v.x{$n}.xp.vzn#branch
    let ti = (bp - bn)/((1 - bp) - (-1 - bn))
    let t_dm_{$n} = (tv*ti - 1)/(tv + ti + 2)
    let a_{$n} = (ac1.x{$n}.outp - ac1.x{$n}.outn)/(ac1.x{$n}.inp - ac1.x{$n}.inn)

    * outer common-mode loop, opened between the cmfb output and the tail gate
    let tv = -ac1.x{$n}.cmo/ac1.x{$n}.tg
    let bc = ac2.v.x{$n}.xp.vzc#branch
    let ti = bc/(1 - bc)
    let t_cm_{$n} = (tv*ti - 1)/(tv + ti + 2)

    * booster loops, opened between each booster output and its cascode gate
    let tv = -(ac3.x{$n}.bnp - ac3.x{$n}.bnn)/(ac3.x{$n}.gnp - ac3.x{$n}.gnn)
    let bp = ac4.v.x{$n}.xp.vbnp#branch
    let bn = ac4.v.x{$n}.xp.vbnn#branch
    let ti = (bp - bn)/((1 - bp) - (-1 - bn))
    let t_nd_{$n} = (tv*ti - 1)/(tv + ti + 2)
    let tv = -(ac3.x{$n}.bpp + ac3.x{$n}.bpn)/(ac3.x{$n}.gpp + ac3.x{$n}.gpn)
    let bp = ac4.v.x{$n}.xp.vbpp#branch
    let bn = ac4.v.x{$n}.xp.vbpn#branch
    let ti = (bp + bn)/((1 - bp) + (1 - bn))
    let t_pc_{$n} = (tv*ti - 1)/(tv + ti + 2)
    let tv = -(ac5.x{$n}.bpp - ac5.x{$n}.bpn)/(ac5.x{$n}.gpp - ac5.x{$n}.gpn)
    let bp = ac6.v.x{$n}.xp.vbpp#branch
    let bn = ac6.v.x{$n}.xp.vbpn#branch
    let ti = (bp - bn)/((1 - bp) - (-1 - bn))
    let t_pd_{$n} = (tv*ti - 1)/(tv + ti + 2)
    let tv = -(ac5.x{$n}.bnp + ac5.x{$n}.bnn)/(ac5.x{$n}.gnp + ac5.x{$n}.gnn)
    let bp = ac6.v.x{$n}.xp.vbnp#branch
    let bn = ac6.v.x{$n}.xp.vbnn#branch
    let ti = (bp + bn)/((1 - bp) + (1 - bn))
    let t_nc_{$n} = (tv*ti - 1)/(tv + ti + 2)
  end

  * Every loop is first checked for its sign at 100 Hz. A loop with no 0 dB crossing, or a
  * measure that fails and leaves its sentinel, withholds the figure that the loop belongs to.
  let pm_worst = 1e9
  let cmpm_worst = 1e9
  let bpm_worst = 1e9
  let pm_found = 1
  let cmpm_found = 1
  let bpm_found = 1
  * slot 0 has its outputs shorted, so no differential loop
  foreach n $amplifying
    foreach loop dm
      let t_db = db(t_{$loop}_{$n})
      let t_ph = 180/pi*cph(t_{$loop}_{$n})
      let t_ph0 = t_ph[0]
      let t_db0 = t_db[0]
      if t_db0 > 0 and abs(t_ph0) > 90
        echo "Error: network $n has a phase of $&t_ph0 degrees at 100 Hz in its $loop loop"
        quit
      end
      let ph_{$loop}_{$n} = 1000
      let ugf_hz_{$loop}_{$n} = -1
      let t_db_low = vecmin(t_db)
      if t_db0 > 0 and t_db_low < 0
        meas ac ugf_hz_{$loop}_{$n} when t_db=0 fall=1
        meas ac ph_{$loop}_{$n} find t_ph when t_db=0 fall=1
      end
      let margin_{$loop}_{$n} = 180 + ph_{$loop}_{$n}
    end
  end
  foreach n $networks
    foreach loop cm nd nc pd pc
      let t_db = db(t_{$loop}_{$n})
      let t_ph = 180/pi*cph(t_{$loop}_{$n})
      let t_ph0 = t_ph[0]
      let t_db0 = t_db[0]
      if t_db0 > 0 and abs(t_ph0) > 90
        echo "Error: network $n has a phase of $&t_ph0 degrees at 100 Hz in its $loop loop"
        quit
      end
      let ph_{$loop}_{$n} = 1000
      let ugf_hz_{$loop}_{$n} = -1
      let t_db_low = vecmin(t_db)
      if t_db0 > 0 and t_db_low < 0
        meas ac ugf_hz_{$loop}_{$n} when t_db=0 fall=1
        meas ac ph_{$loop}_{$n} find t_ph when t_db=0 fall=1
      end
      let margin_{$loop}_{$n} = 180 + ph_{$loop}_{$n}
    end
  end

  * worst of each kind
  foreach n $amplifying
    let ph_now = ph_dm_{$n}
    if ph_now = 1000
      echo "network $n: no 0 dB crossing of its dm loop"
      let pm_found = 0
    else
      let pm_worst = min(pm_worst, margin_dm_{$n})
    end
  end
  foreach n $networks
    let ph_now = ph_cm_{$n}
    if ph_now = 1000
      echo "network $n: no 0 dB crossing of its cm loop"
      let cmpm_found = 0
    else
      let cmpm_worst = min(cmpm_worst, margin_cm_{$n})
    end
    foreach loop nd nc pd pc
      let ph_now = ph_{$loop}_{$n}
      if ph_now = 1000
        echo "network $n: no 0 dB crossing of its $loop loop"
        let bpm_found = 0
      else
        let bpm_worst = min(bpm_worst, margin_{$loop}_{$n})
      end
    end
  end

  * open-loop gain at 100 Hz
  let gain_worst = 1e9
  let gain_found = 1
  foreach n $amplifying
    let a_db = db(a_{$n})
    let gain_db_{$n} = -1000
    meas ac gain_db_{$n} find a_db at=100
    let gain_now = gain_db_{$n}
    if gain_now = -1000
      echo "network $n: no gain at 100 Hz"
      let gain_found = 0
    else
      let gain_worst = min(gain_worst, gain_db_{$n})
    end
  end

  * loop gains of the amplifying networks for the datasheet's plot
  set wr_singlescale
  set wr_vecnames
  wrdata loop_gain.txt t_dm_s1b t_dm_s2a t_dm_s37a t_dm_s37b t_dm_s89a t_dm_s89b

  if gain_found = 1
    echo "dc_gain_db = $&gain_worst"
  end
  if pm_found = 1
    echo "phase_margin_deg = $&pm_worst"
  end
  if cmpm_found = 1
    echo "cm_phase_margin_deg = $&cmpm_worst"
  end
  if bpm_found = 1
    echo "booster_phase_margin_deg = $&bpm_worst"
  end
end
.endc
