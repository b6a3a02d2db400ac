rail_integ in a follower loop, a second copy through enable, pre-bias, brown-out and clamp, and two copies held near lock

* supplies
Vbat vbat 0 {vdd}
Vbf vbat vbat_f 0

* follower bias, 50 nA into each line as from rail_bias
Iref_n vbat nref 50n
XMRN nref nref 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMON1 ibn_f nref 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMON2 ibnp_f nref 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Iref_p pref 0 50n
XMRP pref pref vbat vbat sg13_hv_pmos w=2u l=4u ng=1 m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMOP1 ibp_f pref vbat vbat sg13_hv_pmos w=2u l=4u ng=1 m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Vmn ibn_pin ibn_f 0

* follower at V_DD/2 of the corner's lock
* half is the gm cell's source through the divider's 1 Meg; esh moves half with x for the
* common-mode sweeps, so the gm cell keeps its operating point. The vdd port sits at 0.4 V
* through 1k, above the detector, so C_b loads n1 to ac ground. A crossing corner names its own
* vlock, which replaces the battery's guess here, since signoff sets the corner's parameters again
* after the deck.
.param vlock = {vdd > 3 ? 0.27 : (vdd < 1.6 ? 0.49 : 0.39)}
.param xref = {vlock/2}
Vxd xd 0 dc {xref} ac 0
Rx xd x 1meg
XCX x 0 cap_cmim w=28.3u l=28.3u   ; 1.2 pF of C_X
Vxc xc 0 {xref}
Esh xf_pass.deg hs xc xd 1
Rh hs half 1meg
Vdd1 vdd_fs 0 0.4
Rdd1 vdd_fs vdd_f 1k
Vhf held_fs 0 0
Rhf held_fs held_f 10k
Xf vbat_f 0 x half vdd_f ibn_pin ibp_f ibnp_f vbat_f vctr held_f rail_integ
* The detector's output is held at 0 V, its level with vdd at 0.4 V. Left free, it left Newton
* without an operating point.
Vsu xf.su 0 0
Vpf vpass_f 0 0.4
Xf_pass vbat 0 g vpass_f ibnp_f rail_pass

* loop break at vctr
Vz g vctr dc 0 ac 1
Iz 0 vctr dc 0 ac 0

* standing point of the gm cell, for the pre-bias
XMS3 stand ibnp_f vbat vbat sg13_hv_pmos w=1u l=4u ng=1 m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG3 stand stand deg3 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRD3 deg3 0 0 rppd w=0.5u l=393u b=0

* state of the second copy
* sweep is 0 for the operating point and the transient and 1 for the dc sweeps, which run after a
* reset. The series sources below switch the copy on, and the guesses follow the state.
.param sweep = 0
.param on = {sweep > 0.5 ? 1 : 0}

* battery of the second copy
* Up at 1 us, as for the copies near lock, so that the copy and its pass stage are unpowered in
* the operating point and solved at once. Left disabled at the battery, their floating nodes
* broke Newton and gmin stepping at tt and slow_cold.
Vbs vbat_s vbat_sd pwl(0 0 1u 0 3u {vdd})
Vbs0 vbat_sd 0 {on*vdd}
Vbp vbat_s vbat_sp 0

* enable and bias of the transient copies
* Off to 10 us and again from 172 us, with the bias back within 2 us as from rail_bias.
Ven en_src 0 pwl(0 0 10u 0 10.1u {vdd} 172u {vdd} 172.1u 0)
Ven0 en_s0 en_src {on*vdd}
Ren en_s0 en_s 10k
Ibn_s ibn_s 0 pwl(0 0 10u 0 12u 50n 172u 50n 173u 0)
Ibp_s 0 ibp_s pwl(0 0 10u 0 12u 50n 172u 50n 173u 0)
Ibnp_s ibnp_s 0 pwl(0 0 10u 0 12u 50n 172u 50n 173u 0)
Ibn_0 ibn_s 0 {on*50n}
Ibp_0 0 ibp_s {on*50n}
Ibnp_0 ibnp_s 0 {on*50n}

* vdd of the second copy
* 0 V through the pre-bias, up to the corner's lock from 25 to 45 us, a short to 20 mV at 55 us,
* 0.8 V from 100.5 us and 1.0 V from 147.5 us. A fall pulls C_b dV out of n1, so the brown-out
* falls from lock, as a short of the domain would, and not from the clamp's 1 V. The short goes
* below the brown-out detector's 40 to 60 mV, and a short to 0.1 V no longer kicked the pre-bias.
Vdd2 vdd_p 0 pwl(0 0 25u 0 45u {vlock} 55u {vlock} 56u 0.02 100u 0.02 100.5u 0.8 147u 0.8
+ 147.5u 1.0)
Ed0 vdd_sr vdd_p table {v(ramp)} = (-1, 0) (0.5, 0) (0.9, {vlock}) (1.1, {vlock}) ({rlow}, 0.05)
+ ({rlow + 0.06}, 0.05) ({rzero}, 0) ({rup}, 0.3) ({rup + 1}, 0.3)
Rdd2 vdd_sr vdd_s 1k
Rx2a vdd_s xt 2meg
Rx2b xt 0 2meg
Vxe x2 xt 0
XCX2 x2 0 cap_cmim w=28.3u l=28.3u
Rh2a vdd_s h2 2meg
Rh2b h2 0 2meg

* vdd path of the dc sweeps
* ramp is 0 in the operating point and the transient, where both tables give 0 V, and 1 for the
* copy at lock. Swept from 1, it takes vdd down to 50 mV, holds it there while held goes high
* and back, then takes it on towards 0 V and up to 0.3 V. Every dc sweep starts from a fresh
* operating point, and one at vdd 0 V failed Newton and gmin stepping at slow_cold. Each reading
* sits in the middle of a flat piece, since the tables round their corners.
.param rlow = {1.1 + vlock - 0.05}
.param rzero = {rlow + 0.11}
.param rup = {rzero + 0.3}
Vramp ramp 0 {on}

* held of the second copy
* High while its vdd is under 0.2 V, as the ring's start gate would hold it. In the dc sweeps eh0
* sets it low against the pwl's first value, but for the boost's point.
.param trise = {25u + 20u*0.2/vlock}
.param tfall = {55u + 1u*(vlock - 0.2)/(vlock - 0.02)}
.param tback = {100u + 0.5u*0.18/0.78}
Vhs held_p 0 pwl(0 {vpin} {trise} {vpin} {trise + 50n} 0 {tfall} 0 {tfall + 50n} {vpin}
+ {tback} {vpin} {tback + 50n} 0)
Eh0 held_sr held_p table {v(ramp)} = (-1, 0) (0.5, 0) (0.9, {-vpin}) ({rlow + 0.01}, {-vpin})
+ ({rlow + 0.02}, 0) ({rlow + 0.04}, 0) ({rlow + 0.05}, {-vpin}) ({rup + 1}, {-vpin})
Rhs held_sr held_s 10k
Xs vbat_s 0 x2 h2 vdd_s ibn_s ibp_s ibnp_s en_s vctr2 held_s rail_integ
Vps vpass_s 0 0.4
Xs_pass vbat_sp 0 vctr2 vpass_s ibnp_s rail_pass

* first-stage hold for the dc sweeps: n1 and m at the follower's rest point, vctr just above
.param n1hold = 0.7
Vn1 n1h 0 {n1hold}
Rn1 xs.n1 n1h {on ? 1 : 1e15}
Vm mh 0 {n1hold}
Rm xs.m mh {on ? 1 : 1e15}
Vvh vh 0 0.85
Rvh vctr2 vh {on ? 1 : 1e15}

* two copies held near lock, with x at half
* Their battery comes up at 1 us. Disabled at the operating point, they left Newton without a
* solution at slow_cold, and unpowered they are solved at once. vdd rises at 15 mV/us from 25 us,
* as the saturated first stage drives it, and then sits at 0.27 or 0.30 V for over 100 us.
Vbl vbat_l 0 pwl(0 0 1u 0 3u {vdd})
Ren_l en_src en_l 10k
Ibnp_l ibnp_l 0 pwl(0 0 10u 0 12u 50n 172u 50n 173u 0)
XMDL ibnp_l ibnp_l vbat_l vbat_l sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Ibn_27 ibn_27 0 pwl(0 0 10u 0 12u 50n 172u 50n 173u 0)
Ibp_27 0 ibp_27 pwl(0 0 10u 0 12u 50n 172u 50n 173u 0)
Vdd27 vdd_27s 0 pwl(0 0 25u 0 43u 0.27)
Rdd27 vdd_27s vdd_27 1k
Rl27a vdd_27 in_27 2meg
Rl27b in_27 0 2meg
Vhl held_ls 0 0
Rhl held_ls held_l 10k
Xl27 vbat_l 0 in_27 in_27 vdd_27 ibn_27 ibp_27 ibnp_l en_l vctr_27 held_l rail_integ
Ibn_30 ibn_30 0 pwl(0 0 10u 0 12u 50n 172u 50n 173u 0)
Ibp_30 0 ibp_30 pwl(0 0 10u 0 12u 50n 172u 50n 173u 0)
Vdd30 vdd_30s 0 pwl(0 0 25u 0 45u 0.30)
Rdd30 vdd_30s vdd_30 1k
Rl30a vdd_30 in_30 2meg
Rl30b in_30 0 2meg
Xl30 vbat_l 0 in_30 in_30 vdd_30 ibn_30 ibp_30 ibnp_l en_l vctr_30 held_l rail_integ

.option gmin=1e-15 rshunt=1e14

* starting guesses, one set for each battery voltage
* Newton needs one near every node. Started from 0 V, the diodes of the 50 nA lines and the nodes
* near the battery threw it far off, and gmin stepping then took a path that changed with any edit
* of the deck. From these guesses Newton converges at once at all five corners.
.param vsg = {vdd > 3 ? 0.64 : (vdd < 1.6 ? 0.75 : 0.73)}
.param vctl = {vdd > 3 ? 0.71 : (vdd < 1.6 ? 0.99 : 0.89)}
.param vgsn = {vdd > 3 ? 0.44 : (vdd < 1.6 ? 0.56 : 0.53)}
.param vsgp = {vdd > 3 ? 0.54 : (vdd < 1.6 ? 0.68 : 0.65)}
.param vsgx = {vdd > 3 ? 1.22 : (vdd < 1.6 ? 0.83 : 0.91)}
.param vsgu = {vdd > 3 ? 0.44 : (vdd < 1.6 ? 0.58 : 0.55)}
.nodeset v(nref)={vgsn} v(ibp_f)={vgsn+0.07} v(pref)={vdd-vsgp} v(ibn_f)={vdd-vsgp}
.nodeset v(ibnp_f)={vdd-vsgp-0.1} v(stand)={vsg} v(deg3)=0.1
.nodeset v(x)={xref} v(half)={xref} v(hs)={xref} v(vctr)={vctl} v(g)={vctl}
.nodeset v(xf.n1)={vsg} v(xf.m)={vsg} v(xf.dh)={vsg-0.05} v(xf.s4)=0.1 v(xf.s6)=0.1
.nodeset v(xf.sx)={xref+vsgx} v(xf.sh)={xref+vsgx} v(xf.tail)={xref+vsgx+0.02}
.nodeset v(xf.s9)=0.1 v(xf.s9p)={vctl-0.25} v(xf.s9q)={vctl-0.25} v(xf.s9r)={vctl-0.25}
.nodeset v(xf.s10h)={vdd > 3 ? 1.13 : vctl+0.02} v(xf.s10p)={vdd} v(xf.s10q)={vdd}
.nodeset v(xf.bs)={vdd} v(xf.bq)={vdd} v(xf.bi)=0 v(xf.bt)=0
.nodeset v(xf.t)=0 v(xf.tb)={vdd} v(xf.tq)=0 v(xf.tr)=0 v(xf.thb)={vdd} v(xf.th)=0 v(xf.heldb)={vdd}
.nodeset v(xf.sub)={vdd} v(xf.kick)={vdd} v(xf.uh)={vdd-0.25} v(xf.sr)={vgsn-0.03}
.nodeset v(xf.tu)={0.4+vsgu} v(xf.gu)={0.4+vsgu}
.nodeset v(xf.cl)={vdd} v(xf.cm)={vdd-vsgp+0.08} v(xf.ct)=0.15 v(xf.cd)=0.05
.nodeset v(xf_pass.mirror)={vdd-vsgp-0.03} v(xf_pass.clamp1)=0.5 v(xf_pass.clamp2)=0.2
.nodeset v(xf_pass.deg)={xref}

* second copy, unpowered or on for the dc sweeps
.nodeset v(ibn_s)={on*(vdd-vsgp)} v(ibp_s)={on*(vgsn+0.07)} v(ibnp_s)={on*(vdd-vsgp-0.1)}
.nodeset v(xs.dh)={on*(vsg-0.05)} v(xs.s4)={on*0.1} v(xs.s6)={on*0.1} v(xs.s9)={on*0.1}
.nodeset v(xs.sx)={on*(xref+vsgx)} v(xs.sh)={on*(xref+vsgx)} v(xs.tail)={on*(xref+vsgx+0.02)}
.nodeset v(xs.s9p)={on*0.6} v(xs.s9q)={on*0.6} v(xs.s9r)={on*0.6}
.nodeset v(xs.s10h)={on*(vdd > 3 ? 1.13 : 0.87)} v(xs.s10p)={on*vdd} v(xs.s10q)={on*vdd}
.nodeset v(xs.bs)={on*vdd} v(xs.bq)={on*vdd} v(xs.bi)=0 v(xs.bt)=0
.nodeset v(xs.enb)=0 v(xs.t)=0 v(xs.tb)={on*vdd} v(xs.tq)=0 v(xs.tr)=0 v(xs.thb)={on*vdd} v(xs.th)=0
.nodeset v(xs.heldb)={on*vdd} v(xs.sub)={on*vdd} v(xs.kick)={on*vdd} v(xs.uh)={on*(vdd-0.25)}
.nodeset v(xs.sr)={on*(vgsn-0.03)} v(xs.tu)={on*(vlock+vsgu)} v(xs.gu)={on*(vlock+vsgu)} v(xs.su)=0
.nodeset v(xs.cl)={on*vdd} v(xs.cm)={on*(vdd-vsgp+0.08)} v(xs.ct)={on*0.15} v(xs.cd)={on*0.05}
.nodeset v(xs_pass.mirror)={on*(vdd-vsgp-0.03)} v(xs_pass.clamp1)={on*0.5}
.nodeset v(xs_pass.clamp2)={on*0.2} v(xs_pass.deg)={on*xref}

.save v(vbat) v(x) v(half) v(vctr) v(g) v(xd) v(stand) v(xf.n1) v(xf.tb) v(xf.th) v(vctr2) v(xs.tb)
+ v(xs.th) v(xs.su) v(vdd_s) v(xl27.su) v(xl30.su) i(vz) i(vbf) i(vbs) i(vbp) i(vmn) i(vdd1)
+ i(vn1) i(vm)

.control
set num_threads=1

* operating point
op
let vos = 1000*(v(x) - v(half))
let iq = i(vbf) - i(vmn)
let iq_core_ua = 1e6*iq
let iq_ua = 1e6*(iq - i(vdd1))
let vrest = v(vctr)
let vstand = v(stand)
let n1rest = v(xf.n1)
echo "offset_mv = $&vos"
echo "iq_ua = $&iq_ua"
echo "iq_core_ua = $&iq_core_ua"
echo "vctr_rest_v = $&vrest"
echo "vstand_v = $&vstand"
echo "n1_rest_v = $&n1rest"
* A failed operating point ends as a transient one, far off balance, with the supply reversed or
* with the pre-bias timer still high, which ties n1 to vctr, or with the kick hold's timer still
* high, which holds vctr at 0.
let vb = v(vbat)/2
set halfvbat = "$&vb"
if abs(vos) > 80
  echo "operating point failed"
  quit 1
end
if iq < 0
  echo "operating point failed"
  quit 1
end
if v(xf.tb) < $halfvbat | v(xf.th) > $halfvbat
  echo "operating point failed"
  quit 1
end
let xr = v(xd)
set xrv = "$&xr"
set n1v = "$&n1rest"
set vstandv = "$&vstand"

* loop gain, Tian: voltage then current injection at vctr
ac dec 10 1e-5 1e7
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 10 1e-5 1e7
let tv = -ac1.v(vctr)/ac1.v(g)
let is = -ac2.i(vz)
let ti = (1 - is)/is
let t = (tv*ti - 1)/(tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fc_hz when tm=1 fall=1
meas ac tpc find tp at=$&fc_hz
let pm = 180 + tpc
echo "pm_deg = $&pm"

* open-loop gain from the voltage injection: x stays put, so the common mode barely moves
let ad = -ac1.v(vctr)/ac1.v(half)
let addb = db(ad)
meas ac gain_db find addb at=1e-5
alter @iz[acmag] = 0

* offset over the common-mode range
* Swept from the corner's common mode, since a fresh operating point away from the nodesets
* is marginal.
dc vxd $xrv 0.12 -5m
if vecmin(v(xf.tb)) < $halfvbat | vecmax(v(xf.th)) > $halfvbat
  echo "operating point failed"
  quit 1
end
let vos_cm = 1000*(v(x) - v(half))
meas dc offset_cm012_mv find vos_cm at=0.12
dc vxd $xrv 0.4 5m
if vecmin(v(xf.tb)) < $halfvbat | vecmax(v(xf.th)) > $halfvbat
  echo "operating point failed"
  quit 1
end
let vos_cm = 1000*(v(x) - v(half))
meas dc offset_cm040_mv find vos_cm at=0.4

* first-stage output current against the error, n1 and m held at the follower's rest point,
* inputs at the corner's common mode, pre-bias over
rusage time
alterparam sweep = 1
alterparam n1hold = $n1v
reset
dc vxe -0.3 0.3 5m
if vecmin(v(xs.tb)) < $halfvbat | vecmax(v(xs.th)) > $halfvbat
  echo "operating point failed"
  quit 1
end
let i1 = -i(vn1)
meas dc i1z find i1 at=0
meas dc i1p30 find i1 at=0.03
meas dc i1n30 find i1 at=-0.03
meas dc i1p150 find i1 at=0.15
meas dc i1n150 find i1 at=-0.15
meas dc i1p300 find i1 at=0.3
let i1_30mv_na = 1e9*(i1p30 - i1z)
let i1_m30mv_na = 1e9*(i1z - i1n30)
let i1_150mv_na = 1e9*(i1p150 - i1z)
let i1_m150mv_na = 1e9*(i1z - i1n150)
let i1_sat_na = 1e9*(i1p300 - i1z)
let gm1_ns = 1e9*(i1p30 - i1n30)/0.06
echo "i1_30mv_na = $&i1_30mv_na"
echo "i1_m30mv_na = $&i1_m30mv_na"
echo "i1_150mv_na = $&i1_150mv_na"
echo "i1_m150mv_na = $&i1_m150mv_na"
echo "i1_sat_na = $&i1_sat_na"
echo "gm1_ns = $&gm1_ns"

* boost and brown-out detector, same hold at zero error, vdd down from lock and back up
* The inputs follow vdd at half of it. The boost runs from m into vctr, so it is read at m's hold,
* with held high at 50 mV of vdd against held low at lock.
let rboost = 1.1 + 2*$xrv - 0.02
set rboostv = "$&rboost"
dc vramp 1 2 1m
if vecmin(v(xs.tb)) < $halfvbat | vecmax(v(xs.th)) > $halfvbat
  echo "operating point failed"
  quit 1
end
let ibv = -i(vm)
meas dc ib_lock find ibv at=1
meas dc ib_low find ibv at=$rboostv
let boost_na = 1e9*(ib_low - ib_lock)
echo "boost_na = $&boost_na"
meas dc kick_fall_v find v(vdd_s) when v(xs.su)=$halfvbat rise=1
meas dc kick_rise_v find v(vdd_s) when v(xs.su)=$halfvbat fall=1

* off state, enable, pre-bias, brown-out, clamp and disable
rusage time
alterparam sweep = 0
reset
tran 20n 177u 0 100n
* vbs carries the copy's and its pass stage's current, negative as it leaves the source, and vbp
* the pass stage's alone
let ioff_s = -i(vbs) - i(vbp)
meas tran ioff_avg avg ioff_s from=5u to=9.5u
let ioff_na = ioff_avg*1e9
echo "ioff_na = $&ioff_na"
meas tran vctr_off_v find v(vctr2) at=9.5u
meas tran t_hold when v(xs.th)=$halfvbat fall=1 from=10u
let kick_hold_us = (t_hold - 10e-6)*1e6
echo "kick_hold_us = $&kick_hold_us"
meas tran t_pre when v(xs.tb)=$halfvbat rise=1 from=10u
let prebias_us = (t_pre - 10e-6)*1e6
echo "prebias_us = $&prebias_us"
let t_end = t_pre - 0.1e-6
meas tran vctr_prebias_v find v(vctr2) at=$&t_end
let prebias_error_mv = 1000*(vctr_prebias_v - $vstandv)
echo "prebias_error_mv = $&prebias_error_mv"
meas tran t_low when v(vdd_s)=0.2 fall=1 from=54u
meas tran t_bs when v(xs.tb)=$halfvbat fall=1 from=54u
let brownout_start_us = (t_bs - t_low)*1e6
echo "brownout_start_us = $&brownout_start_us"
meas tran t_bo when v(xs.tb)=$halfvbat rise=1 from=55u
let brownout_prebias_us = (t_bo - 55e-6)*1e6
echo "brownout_prebias_us = $&brownout_prebias_us"
let t_bo_end = t_bo - 0.1e-6
meas tran vctr_bo_v find v(vctr2) at=$&t_bo_end
let brownout_error_mv = 1000*(vctr_bo_v - $vstandv)
echo "brownout_error_mv = $&brownout_error_mv"
* The drift is taken from 11.5 us after the step to 0.8 V, once n1 has given back the charge
* that C_b coupled in, and vdd is still from there on.
meas tran vi1 find v(vctr2) at=112u
meas tran vi2 find v(vctr2) at=145u
let clamp_idle_drift_mv_at_0v8 = 1000*(vi2 - vi1)
echo "clamp_idle_drift_mv_at_0v8 = $&clamp_idle_drift_mv_at_0v8"
meas tran vctr_clamp_v find v(vctr2) at=165u
meas tran vctr_disabled_2us_v find v(vctr2) at=174u

* brown-out detector output near lock, 100 us after vdd arrived
meas tran su_at_lock_0v27_v find v(xl27.su) at=143u
meas tran su_at_lock_0v30_v find v(xl30.su) at=145u
rusage time
.endc
.end
