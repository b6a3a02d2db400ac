rail_integ in a follower loop: Tian loop gain, offset, slew, start-up, clamp and off state

* supplies
Vbat vbat 0 {vdd}
Vbf vbat vbat_f 0
Vbs vbat vbat_s 0
Ven en_src 0 pwl(0 {vdd} 1u {vdd} 1.1u 0 20u 0 20.1u {vdd})
Ren en_src en_s 10k

* bias, 50 nA each through output devices like rail_bias's
Iref_n vbat nref 50n
XMRN nref nref 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMON1 ibn_f nref 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMON2 ibn_sb nref 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Iref_p pref 0 50n
XMRP pref pref vbat vbat sg13_hv_pmos w=2u l=4u ng=1 m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMOP1 ibp_f pref vbat vbat sg13_hv_pmos w=2u l=4u ng=1 m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMOP2 ibp_s pref vbat vbat sg13_hv_pmos w=2u l=4u ng=1 m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Vmn ibn_pin ibn_f 0
Vms ibn_s ibn_sb 0

* follower at V_DD/2 of the corner's lock: x steps by 200 mV, half is the gm cell's source
* through the divider's 1 Meg
.param xref = {vdd > 3 ? 0.145 : (vdd < 1.6 ? 0.25 : 0.2)}
Vxd xd 0 dc {xref} ac 0
Vxp xs xd pwl(0 0 20u 0 20.2u 0.2 120u 0.2 120.2u 0)
Rx xs x 1meg
XCX x 0 cap_cmim w=40.8u l=40.8u   ; 2.5 pF of C_X
Rh deg half 1meg
Vdd1 vdd_f 0 0.4
Xf vbat_f 0 x half vdd_f ibn_pin ibp_f vbat_f vctr rail_integ

* loop break
Vz g vctr dc 0 ac 1
Iz 0 vctr dc 0 ac 0

* gm cell and vctr clamp of rail_pass
XMG cell g deg 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XRD deg 0 0 rppd w=0.5u l=393u b=0
XMD cell cell vbat vbat sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMC1 g g gclamp 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMC2 gclamp gclamp 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* second copy, x and half at vdd/2: off from 1 to 20 us, then awake with vdd at 0 V,
* 0.4 V from 80 us, 0.8 V from 120 us, 1.0 V from 160 us
Rx2a vdd_s xi2 2meg
Rx2b xi2 0 2meg
Rh2a vdd_s hi2 2meg
Rh2b hi2 0 2meg
XCX2 xi2 0 cap_cmim w=40.8u l=40.8u
Vdd2 vdd_s 0 pwl(0 0 80u 0 80.5u 0.4 120u 0.4 120.5u 0.8 160u 0.8 160.5u 1.0)
Xs vbat_s 0 xi2 hi2 vdd_s ibn_s ibp_s en_s vctr2 rail_integ
XMG2 cell2 vctr2 deg2 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XRD2 deg2 0 0 rppd w=0.5u l=393u b=0
XMD2 cell2 cell2 vbat vbat sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

.option method=gear reltol=1e-4 gmin=1e-15
.save v(xd) v(vctr) v(g) v(x) v(half) v(vctr2) i(vz) i(vbf) i(vbs) i(vmn) i(vms)

.control
set num_threads=1

* operating point
op
let vos = 1000*(v(x) - v(half))
let iq = i(vbf) - i(vmn)
let iq_ua = 1e6*iq
let vrest = v(vctr)
let xr = v(xd)
set xrv = "$&xr"
echo "offset_mv = $&vos"
echo "iq_ua = $&iq_ua"
echo "vctr_rest_v = $&vrest"

* loop gain, Tian: voltage then current injection at vctr
ac dec 20 1e-6 1e7
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 20 1e-6 1e7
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

* integrator transfer, from x with the loop closed
alter @iz[acmag] = 0
alter @vxd[acmag] = 1
ac dec 20 1e-6 1e7
let a = v(vctr)/(v(x) - v(half))
let am = mag(a)
let adb = db(a)
let ap = 180/pi*cph(a)
meas ac gain_db find adb at=1e-6
meas ac fint_hz when am=1 fall=1
meas ac kp_10k find am at=10e3
meas ac kp_50k find am at=50e3
meas ac phase_15k find ap at=15e3
meas ac fz_hz when ap=-45 rise=1

* offset over the common-mode range
alter vxd dc = 0.12
op
let vos_lo = 1000*(v(x) - v(half))
echo "offset_cm012_mv = $&vos_lo"
alter vxd dc = 0.4
op
let vos_hi = 1000*(v(x) - v(half))
echo "offset_cm040_mv = $&vos_hi"
alter vxd dc = $xrv

* slew, start-up, clamp and off state
tran 20n 200u 0 100n
meas tran v0 find v(vctr) at=19.9u
let lo = v0 + 0.03
let hi = v0 + 0.10
meas tran tu1 when v(vctr)=$&lo rise=1
meas tran tu2 when v(vctr)=$&hi rise=1
let slew_up = 0.07/(tu2 - tu1)/1e6
meas tran v1 find v(vctr) at=119.9u
let lo2 = v1 - 0.03
let hi2 = v1 - 0.10
meas tran td1 when v(vctr)=$&lo2 fall=1 from=120u
meas tran td2 when v(vctr)=$&hi2 fall=1 from=120u
let slew_dn = 0.07/(td2 - td1)/1e6
echo "slew_up_v_per_us = $&slew_up"
echo "slew_down_v_per_us = $&slew_dn"
let slew = slew_up
if slew_dn < slew_up
  let slew = slew_dn
end
echo "slew_v_per_us = $&slew"
let ioff = i(vbs) - i(vms)
meas tran ioff_avg avg ioff from=10u to=19u
let ioff_na = ioff_avg*1e9
echo "ioff_na = $&ioff_na"
meas tran vctr_off_v find v(vctr2) at=19u
meas tran vctr_startup_v find v(vctr2) at=78u
meas tran vctr_wake_2us_v find v(vctr2) at=22u
meas tran vctr_wake_5us_v find v(vctr2) at=25u
meas tran vctr_wake_10us_v find v(vctr2) at=30u
meas tran vctr_wake_20us_v find v(vctr2) at=40u
meas tran vs1 find v(vctr2) at=60u
meas tran vs2 find v(vctr2) at=78u
let ramp = 1000*(vs2 - vs1)/18
echo "startup_ramp_mv_per_us = $&ramp"
meas tran vr1 find v(vctr2) at=85u
meas tran vr2 find v(vctr2) at=118u
let hold = 1000*(vr2 - vr1)
echo "released_drift_mv = $&hold"
meas tran vi1 find v(vctr2) at=125u
meas tran vi2 find v(vctr2) at=158u
let idle = 1000*(vi2 - vi1)
echo "clamp_idle_drift_mv_at_0v8 = $&idle"
meas tran vctr_clamp_v find v(vctr2) at=198u
rusage time
.endc
.end
