rail_integ in a follower loop, and a second copy through enable, start-up, clamp and brown-out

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
* half is the gm cell's source through the divider's 1 Meg; vsh shifts both inputs for the
* common-mode runs, so the gm cell keeps its operating point.
.param xref = {vdd > 3 ? 0.135 : (vdd < 1.6 ? 0.245 : 0.195)}
Vxd xd 0 dc {xref} ac 0
Rx xd x 1meg
XCX x 0 cap_cmim w=28.3u l=28.3u   ; 1.2 pF of C_X
Vsh xf_pass.deg hs 0
Rh hs half 1meg
Vdd1 vdd_fs 0 0.4
Rdd1 vdd_fs vdd_f 1k
Xf vbat_f 0 x half vdd_f ibn_pin ibp_f ibnp_f vbat_f vctr rail_integ
* The start-up's drive diode is held at vbat, its idle level with x at half. Left free,
* Newton wanders through the start-up and finds no operating point.
Vdp vbat_f xf.dp 0
Vpf vpass_f 0 0.4
Xf_pass vbat 0 g vpass_f ibnp_f rail_pass

* loop break at vctr
Vz g vctr dc 0 ac 1
Iz 0 vctr dc 0 ac 0

* standing point of the gm cell, for the pre-bias
XMS3 stand ibnp_f vbat vbat sg13_hv_pmos w=1u l=4u ng=1 m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG3 stand stand deg3 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRD3 deg3 0 0 rppd w=0.5u l=393u b=0

* second copy: off to 10 us and again from 185 us; bias back within 2 us as from rail_bias.
* The dc sources switch it on for the dc sweep only.
Ven en_src 0 pwl(0 0 10u 0 10.1u {vdd} 185u {vdd} 185.1u 0)
Ven0 en_s0 en_src 0
Ren en_s0 en_s 10k
Ibn_s ibn_s 0 pwl(0 0 10u 0 12u 50n 185u 50n 186u 0)
Ibp_s 0 ibp_s pwl(0 0 10u 0 12u 50n 185u 50n 186u 0)
Ibnp_s ibnp_s 0 pwl(0 0 10u 0 12u 50n 185u 50n 186u 0)
Ibn_0 ibn_s 0 0
Ibp_0 0 ibp_s 0
Ibnp_0 ibnp_s 0 0

* vdd of the second copy: 0 V to 40 us, 20 mV/us to 48 us, 0.4 V from 50 us, 0.8 V from 80 us,
* 1.0 V from 120 us, a brown-out to 0.1 V at 140 us; vd0 sets it for the dc sweep
Vdd2 vdd_p 0 pwl(0 0 40u 0 48u 0.16 50u 0.16 50.5u 0.4 80u 0.4 80.5u 0.8 120u 0.8 120.5u 1.0
+ 140u 1.0 141u 0.1)
Vd0 vdd_sr vdd_p 0
Rdd2 vdd_sr vdd_s 1k
Rx2a vdd_s xt 2meg
Rx2b xt 0 2meg
Vxe x2 xt 0
XCX2 x2 0 cap_cmim w=28.3u l=28.3u
Rh2a vdd_s h2 2meg
Rh2b h2 0 2meg
Xs vbat_s 0 x2 h2 vdd_s ibn_s ibp_s ibnp_s en_s vctr2 rail_integ
Vps vpass_s 0 0.4
Xs_pass vbat 0 vctr2 vpass_s ibnp_s rail_pass

* first-stage hold for the dc sweep: n1 and m at the follower's rest point, vctr just above
Vn1 n1h 0 0.7
Rn1 xs.n1 n1h 1e15
Vm mh 0 0.7
Rm xs.m mh 1e15
Vvh vh 0 0.85
Rvh vctr2 vh 1e15
Idh 0 xs.dh dc 0 ac 0

* third copy for the slope brake: x 100 mV above half, n1, m and vctr held at the rest
* point, vdd flat at 0.25 V to 10 us, then 6, 12, 18, 24 and 30 mV/us for 6 us each
XMON3 ibn_r nref 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMON4 ibnp_r nref 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMOP2 ibp_r pref vbat vbat sg13_hv_pmos w=2u l=4u ng=1 m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMBR ibnp_r ibnp_r vbat vbat sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vhr hr 0 0.2
Rhr hr half_r 1meg
Vxr xr 0 0.3
Rxr xr x_r 1meg
Vddr vdd_r 0 pwl(0 0.25 10u 0.25 16u 0.286 22u 0.358 28u 0.466 34u 0.61 40u 0.79)
Xr vbat 0 x_r half_r vdd_r ibn_r ibp_r ibnp_r vbat vctr_r rail_integ
Vn1r n1r 0 0.7
Rn1r xr.n1 n1r 1
Vmr mr 0 0.7
Rmr xr.m mr 1
Vvr vctr_r 0 0.7

.option gmin=1e-15 rshunt=1e14 noopiter

* starting guess near the gm cell's standing point; without it Newton is marginal at some corners
.param vsg = {vdd > 3 ? 0.65 : (vdd < 1.6 ? 0.8 : 0.74)}
.nodeset v(xf.n1)={vsg} v(xf.m)={vsg} v(vctr)={vsg+0.15} v(g)={vsg+0.15} v(half)={xref} v(hs)={xref}
.save v(vbat) v(x) v(half) v(vctr) v(g) v(xd) v(stand) v(xf.n1) v(vctr2) v(xs.tb) v(x2) v(h2)
+ i(vz) i(vbf) i(vbs) i(vmn) i(vn1) v(vdd_s) i(vm) i(vmr)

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
* a failed operating point ends as a transient one, far off balance or with the supply reversed
if abs(vos) > 80
  echo "operating point failed"
  quit 1
end
if iq < 0
  echo "operating point failed"
  quit 1
end
let xr = v(xd)
set xrv = "$&xr"
set n1v = "$&n1rest"
set vstandv = "$&vstand"
let vb = v(vbat)/2
set halfvbat = "$&vb"
let vbb = v(vbat)
set vbv = "$&vbb"
let dlo = xr - 0.12
let dhi = xr - 0.4
set dlov = "$&dlo"
set dhiv = "$&dhi"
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

* integrator transfer, from x with the loop closed
alter @iz[acmag] = 0
alter @vxd[acmag] = 1
ac dec 10 1e-5 1e7
let a = v(vctr)/(v(x) - v(half))
let am = mag(a)
let ap = 180/pi*cph(a)
meas ac fint_hz when am=1 fall=1
meas ac kp_10k find am at=10e3
meas ac kp_50k find am at=50e3
meas ac phase_15k find ap at=15e3
meas ac phase_43k find ap at=43e3
meas ac fz_hz when ap=-45 rise=1
alter @vxd[acmag] = 0

* offset over the common-mode range
alter vxd dc = 0.12
alter vsh dc = $dlov
op
let vos_lo = 1000*(v(x) - v(half))
echo "offset_cm012_mv = $&vos_lo"
alter vxd dc = 0.4
alter vsh dc = $dhiv
op
let vos_hi = 1000*(v(x) - v(half))
echo "offset_cm040_mv = $&vos_hi"
alter vxd dc = $xrv
alter vsh dc = 0

* first-stage output current against the error, n1 and m held at the follower's rest point,
* inputs at the corner's common mode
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
dc vxe -0.2 0.2 5m
let i1 = -i(vn1)
meas dc i1z find i1 at=0
meas dc i1p30 find i1 at=0.03
meas dc i1n30 find i1 at=-0.03
meas dc i1p150 find i1 at=0.15
meas dc i1n150 find i1 at=-0.15
let i1_30mv_na = 1e9*(i1p30 - i1z)
let i1_m30mv_na = 1e9*(i1z - i1n30)
let i1_150mv_na = 1e9*(i1p150 - i1z)
let i1_m150mv_na = 1e9*(i1z - i1n150)
let gm1_ns = 1e9*(i1p30 - i1n30)/0.06
echo "i1_30mv_na = $&i1_30mv_na"
echo "i1_m30mv_na = $&i1_m30mv_na"
echo "i1_150mv_na = $&i1_150mv_na"
echo "i1_m150mv_na = $&i1_m150mv_na"
echo "gm1_ns = $&gm1_ns"

* net start-up current drawn from m against the error, vdd steady at the corner's lock
let isu = -1e9*i(vm)
meas dc su_0mv_na find isu at=0
meas dc su_5mv_na find isu at=0.005
meas dc su_10mv_na find isu at=0.01
meas dc su_30mv_na find isu at=0.03
meas dc su_100mv_na find isu at=0.1

* first-stage phase against frequency, same hold, at zero error; then the mirror alone, by
* a current into its diode
alter vxe dc = 0
alter @vxe[acmag] = 1
ac dec 20 1e3 1e7
let g1 = -i(vn1)/v(x2)
let g1p = 180/pi*cph(g1)
meas ac g1_phase_43k find g1p at=43e3
meas ac g1_phase_130k find g1p at=130e3
alter @vxe[acmag] = 0
alter @idh[acmag] = 1
ac dec 20 1e3 1e7
let hm = mag(i(vn1))
meas ac hm0 find hm at=1e3
let hm_rel = hm/hm0
meas ac mirror_pole_hz when hm_rel=0.7071 fall=1
let mirror_pole_khz = mirror_pole_hz/1e3
echo "mirror_pole_khz = $&mirror_pole_khz"
alter @idh[acmag] = 0
alter rn1 = 1e15
alter rm = 1e15
alter rvh = 1e15
alter vd0 dc = 0
alter ven0 dc = 0
alter @ibn_0[dc] = 0
alter @ibp_0[dc] = 0
alter @ibnp_0[dc] = 0

* off state, enable, pre-bias, start-up, clamp, brown-out and disable
tran 20n 190u 0 100n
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
let t_r1 = t_pre + 8e-6
let t_r2 = t_pre + 14e-6
meas tran vs1 find v(vctr2) at=$&t_r1
meas tran vs2 find v(vctr2) at=$&t_r2
let startup_ramp_mv_per_us = 1000*(vs2 - vs1)/6
echo "startup_ramp_mv_per_us = $&startup_ramp_mv_per_us"
* the same with vdd rising at 20 mV/us, where the brake outweighs the drive
meas tran vt1 find v(vctr2) at=43u
meas tran vt2 find v(vctr2) at=48u
let ramp_braked = 1000*(vt2 - vt1)/5
echo "startup_ramp_braked_mv_per_us = $&ramp_braked"
meas tran vr1 find v(vctr2) at=56u
meas tran vr2 find v(vctr2) at=78u
let released_drift_mv = 1000*(vr2 - vr1)
echo "released_drift_mv = $&released_drift_mv"
meas tran vi1 find v(vctr2) at=85u
meas tran vi2 find v(vctr2) at=118u
let clamp_idle_drift_mv_at_0v8 = 1000*(vi2 - vi1)
echo "clamp_idle_drift_mv_at_0v8 = $&clamp_idle_drift_mv_at_0v8"
meas tran vctr_clamp_v find v(vctr2) at=138u
meas tran t_low when v(vdd_s)=0.2 fall=1 from=139u
meas tran t_bs when v(xs.tb)=$halfvbat fall=1 from=139u
let brownout_start_us = (t_bs - t_low)*1e6
echo "brownout_start_us = $&brownout_start_us"
meas tran t_bo when v(xs.tb)=$halfvbat rise=1 from=140u
let brownout_prebias_us = (t_bo - 140e-6)*1e6
echo "brownout_prebias_us = $&brownout_prebias_us"
let t_bo_end = t_bo - 0.1e-6
meas tran vctr_bo_v find v(vctr2) at=$&t_bo_end
let brownout_error_mv = 1000*(vctr_bo_v - $vstandv)
echo "brownout_error_mv = $&brownout_error_mv"
meas tran vctr_disabled_2us_v find v(vctr2) at=187u

* slope brake at full drive: net current from m at each slope of the third copy's vdd,
* and the slope at which it crosses zero
let isr = -1e9*i(vmr)
meas tran sr0 avg isr from=8u to=10u
meas tran sr1 avg isr from=14u to=16u
meas tran sr2 avg isr from=20u to=22u
meas tran sr3 avg isr from=26u to=28u
meas tran sr4 avg isr from=32u to=34u
meas tran sr5 avg isr from=38u to=40u
let su_full_na = sr0
echo "su_full_na = $&su_full_na"
let srv = vector(6)
let srv[0] = sr0
let srv[1] = sr1
let srv[2] = sr2
let srv[3] = sr3
let srv[4] = sr4
let srv[5] = sr5
let su_slope_mv_per_us = -1
let k = 1
while k < 6
  if srv[k] < 0
    let su_slope_mv_per_us = 6*(k - 1) + 6*srv[k-1]/(srv[k-1] - srv[k])
    break
  end
  let k = k + 1
end
echo "su_slope_mv_per_us = $&su_slope_mv_per_us"
let su_30mv_per_us_na = sr5
echo "su_30mv_per_us_na = $&su_30mv_per_us_na"
rusage time
.endc
.end
