rail_integ in a follower loop, a second copy through enable, pre-bias, brown-out and clamp, and two copies held near lock

* supplies
Vbat vbat 0 {vdd}
Vbf vbat vbat_f 0
Vbs vbat vbat_s 0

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
* through 1k, above the detector, so C_b loads n1 to ac ground.
.param xref = {vdd > 3 ? 0.135 : (vdd < 1.6 ? 0.245 : 0.195)}
.param vlock = {2*xref}
Vxd xd 0 dc {xref} ac 0
Rx xd x 1meg
XCX x 0 cap_cmim w=28.3u l=28.3u   ; 1.2 pF of C_X
Vxc xc 0 {xref}
Esh xf_pass.deg hs xc xd 1
Rh hs half 1meg
Vdd1 vdd_fs 0 0.4
Rdd1 vdd_fs vdd_f 1k
* start gate inputs of the copies, held low
Rheldf held_f 0 10k
Rhelds held_s 0 10k
Rheldl held_l 0 10k
Xf vbat_f 0 x half vdd_f ibn_pin ibp_f ibnp_f vbat_f vctr held_f rail_integ
* The detector's output is held at 0 V, its level with vdd at 0.4 V. Left free, Newton wanders
* through the boost and finds no operating point.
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

* enable and bias of the transient copies
* Off to 10 us and again from 172 us, with the bias back within 2 us as from rail_bias. The dc
* sources switch the second copy on for the dc sweeps only.
Ven en_src 0 pwl(0 0 10u 0 10.1u {vdd} 172u {vdd} 172.1u 0)
Ven0 en_s0 en_src 0
Ren en_s0 en_s 10k
Ibn_s ibn_s 0 pwl(0 0 10u 0 12u 50n 172u 50n 173u 0)
Ibp_s 0 ibp_s pwl(0 0 10u 0 12u 50n 172u 50n 173u 0)
Ibnp_s ibnp_s 0 pwl(0 0 10u 0 12u 50n 172u 50n 173u 0)
Ibn_0 ibn_s 0 0
Ibp_0 0 ibp_s 0
Ibnp_0 ibnp_s 0 0

* vdd of the second copy
* 0 V through the pre-bias, up to the corner's lock from 25 to 45 us, a short to 0 V at 55 us,
* 0.8 V from 100.5 us and 1.0 V from 147.5 us; vd0 sets it for the dc sweeps. A fall pulls
* C_b dV out of n1, so the brown-out falls from lock, as a short of the domain would, and not
* from the clamp's 1 V.
Vdd2 vdd_p 0 pwl(0 0 25u 0 45u {vlock} 55u {vlock} 56u 0 100u 0 100.5u 0.8 147u 0.8 147.5u 1.0)
Vd0 vdd_sr vdd_p 0
Rdd2 vdd_sr vdd_s 1k
Rx2a vdd_s xt 2meg
Rx2b xt 0 2meg
Vxe x2 xt 0
XCX2 x2 0 cap_cmim w=28.3u l=28.3u
Rh2a vdd_s h2 2meg
Rh2b h2 0 2meg
Xs vbat_s 0 x2 h2 vdd_s ibn_s ibp_s ibnp_s en_s vctr2 held_s rail_integ
Vps vpass_s 0 0.4
Xs_pass vbat 0 vctr2 vpass_s ibnp_s rail_pass

* first-stage hold for the dc sweeps: n1 and m at the follower's rest point, vctr just above
Vn1 n1h 0 0.7
Rn1 xs.n1 n1h 1e15
Vm mh 0 0.7
Rm xs.m mh 1e15
Vvh vh 0 0.85
Rvh vctr2 vh 1e15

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
Xl27 vbat_l 0 in_27 in_27 vdd_27 ibn_27 ibp_27 ibnp_l en_l vctr_27 held_l rail_integ
Ibn_30 ibn_30 0 pwl(0 0 10u 0 12u 50n 172u 50n 173u 0)
Ibp_30 0 ibp_30 pwl(0 0 10u 0 12u 50n 172u 50n 173u 0)
Vdd30 vdd_30s 0 pwl(0 0 25u 0 45u 0.30)
Rdd30 vdd_30s vdd_30 1k
Rl30a vdd_30 in_30 2meg
Rl30b in_30 0 2meg
Xl30 vbat_l 0 in_30 in_30 vdd_30 ibn_30 ibp_30 ibnp_l en_l vctr_30 held_l rail_integ

.option gmin=1e-15 rshunt=1e14 noopiter

* starting guess near the gm cell's standing point, with the pre-bias over and the clamp idle;
* without it Newton is marginal at some corners
.param vsg = {vdd > 3 ? 0.65 : (vdd < 1.6 ? 0.8 : 0.74)}
.nodeset v(xf.n1)={vsg} v(xf.m)={vsg} v(vctr)={vsg+0.15} v(g)={vsg+0.15} v(half)={xref} v(hs)={xref}
.nodeset v(xf.t)=0 v(xf.tb)={vdd} v(xf.tq)=0 v(xf.sub)={vdd} v(xf.kick)={vdd} v(xf.cl)={vdd} v(xf.cd)=0.01
.save v(vbat) v(x) v(half) v(vctr) v(g) v(xd) v(stand) v(xf.n1) v(xf.tb) v(vctr2) v(xs.tb) v(xs.su) v(vdd_s)
+ v(xl27.su) v(xl30.su) i(vz) i(vbf) i(vbs) i(vmn) i(vn1)

.control
set num_threads=1

* operating point
op
let vos = 1000*(v(x) - v(half))
let iq = i(vbf) - i(vmn)
let iq_ua = 1e6*iq
let vrest = v(vctr)
let vstand = v(stand)
let n1rest = v(xf.n1)
echo "offset_mv = $&vos"
echo "iq_ua = $&iq_ua"
echo "vctr_rest_v = $&vrest"
echo "vstand_v = $&vstand"
echo "n1_rest_v = $&n1rest"
* A failed operating point ends as a transient one, far off balance, with the supply reversed or
* with the pre-bias timer still high, which ties n1 to vctr.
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
if v(xf.tb) < $halfvbat
  echo "operating point failed"
  quit 1
end
let xr = v(xd)
set xrv = "$&xr"
set n1v = "$&n1rest"
set vstandv = "$&vstand"
let vbb = v(vbat)
set vbv = "$&vbb"
let vd0v = 2*xr
set vd0s = "$&vd0v"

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
if vecmin(v(xf.tb)) < $halfvbat
  echo "operating point failed"
  quit 1
end
let vos_cm = 1000*(v(x) - v(half))
meas dc offset_cm012_mv find vos_cm at=0.12
dc vxd $xrv 0.4 5m
if vecmin(v(xf.tb)) < $halfvbat
  echo "operating point failed"
  quit 1
end
let vos_cm = 1000*(v(x) - v(half))
meas dc offset_cm040_mv find vos_cm at=0.4

* first-stage output current against the error, n1 and m held at the follower's rest point,
* inputs at the corner's common mode, pre-bias over
alter vd0 dc = $vd0s
alter ven0 dc = $vbv
alter @ibn_0[dc] = 50n
alter @ibp_0[dc] = 50n
alter @ibnp_0[dc] = 50n
alter vn1 dc = $n1v
alter vm dc = $n1v
alter rn1 = 1
alter rm = 1
alter rvh = 1
dc vxe -0.3 0.3 5m
if vecmin(v(xs.tb)) < $halfvbat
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

* boost and vdd-low detector, same hold at zero error, vdd swept up and then down
* The inputs follow vdd at half of it, so the boost is taken against the current at lock.
alter vxe dc = 0
dc vd0 0 0.6 1m
if vecmin(v(xs.tb)) < $halfvbat
  echo "operating point failed"
  quit 1
end
let i1v = -i(vn1)
meas dc i1_low find i1v at=0.1
meas dc i1_lock find i1v at=$vd0s
let boost_na = 1e9*(i1_low - i1_lock)
echo "boost_na = $&boost_na"
meas dc detector_rise_v when v(xs.su)=$halfvbat fall=1
dc vd0 0.6 0 -1m
if vecmin(v(xs.tb)) < $halfvbat
  echo "operating point failed"
  quit 1
end
meas dc detector_fall_v when v(xs.su)=$halfvbat rise=1
alter rn1 = 1e15
alter rm = 1e15
alter rvh = 1e15
alter vd0 dc = 0
alter ven0 dc = 0
alter @ibn_0[dc] = 0
alter @ibp_0[dc] = 0
alter @ibnp_0[dc] = 0

* off state, enable, pre-bias, brown-out, clamp and disable
tran 20n 177u 0 100n
meas tran ioff_avg avg i(vbs) from=5u to=9.5u
let ioff_na = ioff_avg*1e9
echo "ioff_na = $&ioff_na"
meas tran vctr_off_v find v(vctr2) at=9.5u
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

* detector output near lock, 100 us after vdd arrived
meas tran su_at_lock_0v27_v find v(xl27.su) at=143u
meas tran su_at_lock_0v30_v find v(xl30.su) at=145u
rusage time
.endc
.end
