* rail_phase gaps at 1 MHz and 30 MHz, selects, tie, en low

* supply and inputs
Vpin pin_src 0 {vpin}
Rpin pin_src pin_node 10
Vmeas pin_node vpin 0
Vclk clk_src 0 pulse(0 {vpin} 500n 10n 10n 490n 1u)
Vburst clk_ro_src clk_src pulse(0 0 1 2n 2n 14.667n 33.333n)   ; idle until the edge run
Rclk clk_ro_src clk_ro 1k
Ven en_src 0 pulse(0 {vpin} 100n 2n 2n 1 2)
Ren en_src en 1k
Rcode0 vpin code0 10k
Rcode1 code1 0 10k
Rcode2 code2 0 10k
Rcode3 vpin code3 10k
Rcode4 vpin code4 10k
Rcode5 code5 0 10k

Xphase vpin 0 clk_ro en code0 code1 code2 code3 code4 code5 phi1 phi2
+ sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5 tie rail_phase

* switch gates and wires
XL1 0 phi1 0 0 sg13_lv_nmos w=2u l=0.13u ng=4 as=0.46p ad=0.46p ps=6u pd=6u    ; four switches of 0.5u
XL2 0 phi2 0 0 sg13_lv_nmos w=2u l=0.13u ng=4 as=0.46p ad=0.46p ps=6u pd=6u
Cw1 phi1 0 10f   ; wire estimate across the array
Cw2 phi2 0 10f
XLS0 0 sel0 0 0 sg13_lv_nmos w=1u l=0.13u ng=2 as=0.23p ad=0.23p ps=3u pd=3u
XLB0 0 selb0 0 0 sg13_lv_nmos w=1u l=0.13u ng=2 as=0.23p ad=0.23p ps=3u pd=3u
XLS1 0 sel1 0 0 sg13_lv_nmos w=1u l=0.13u ng=2 as=0.23p ad=0.23p ps=3u pd=3u
XLB1 0 selb1 0 0 sg13_lv_nmos w=1u l=0.13u ng=2 as=0.23p ad=0.23p ps=3u pd=3u
XLS2 0 sel2 0 0 sg13_lv_nmos w=1u l=0.13u ng=2 as=0.23p ad=0.23p ps=3u pd=3u
XLB2 0 selb2 0 0 sg13_lv_nmos w=1u l=0.13u ng=2 as=0.23p ad=0.23p ps=3u pd=3u
XLS3 0 sel3 0 0 sg13_lv_nmos w=1u l=0.13u ng=2 as=0.23p ad=0.23p ps=3u pd=3u
XLB3 0 selb3 0 0 sg13_lv_nmos w=1u l=0.13u ng=2 as=0.23p ad=0.23p ps=3u pd=3u
XLS4 0 sel4 0 0 sg13_lv_nmos w=1u l=0.13u ng=2 as=0.23p ad=0.23p ps=3u pd=3u
XLB4 0 selb4 0 0 sg13_lv_nmos w=1u l=0.13u ng=2 as=0.23p ad=0.23p ps=3u pd=3u
XLS5 0 sel5 0 0 sg13_lv_nmos w=1u l=0.13u ng=2 as=0.23p ad=0.23p ps=3u pd=3u
XLB5 0 selb5 0 0 sg13_lv_nmos w=1u l=0.13u ng=2 as=0.23p ad=0.23p ps=3u pd=3u
XLT 0 tie 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

.control
set num_threads=1
save v(vpin) v(clk_ro) v(en) v(phi1) v(phi2) v(tie) i(Vmeas)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5)
+ v(selb0) v(selb1) v(selb2) v(selb3) v(selb4) v(selb5)

* cost at 1 MHz
* Five periods with the time step of the loop benches, en high from 0.1 us. This analysis comes
* first and ends with its own rusage and a reset, so its time is that of a 1 MHz run alone.
tran 10n 5u
meas tran vp avg v(vpin) from=0.2u to=0.4u
meas tran sel_on_min_v min v(sel0) from=1u to=5u
meas tran sel_off_max_v max v(sel1) from=1u to=5u
let selb_on_min_v = vp
let selb_off_max_v = 0
foreach bit 1 2 5
  meas tran level min v(selb$bit) from=1u to=5u
  let selb_on_min_v = min(selb_on_min_v, level)
end
foreach bit 0 3 4
  meas tran level max v(selb$bit) from=1u to=5u
  let selb_off_max_v = max(selb_off_max_v, level)
end
meas tran tie_en_high_max_v max v(tie) from=1u to=5u
echo "sel_on_min_v = $&sel_on_min_v"
echo "sel_off_max_v = $&sel_off_max_v"
echo "selb_on_min_v = $&selb_on_min_v"
echo "selb_off_max_v = $&selb_off_max_v"
echo "tie_en_high_max_v = $&tie_en_high_max_v"
set vp = $&vp
rusage time
reset

* edges
* One period at 1 MHz with 10 ns clock edges, then a 30 MHz burst from 1.85 us (the ring at
* the vdd clamp), en low from 2.15 us while the burst runs on. The step is held to 0.1 ns,
* since a coarse step can pass over a whole edge of the interlock.
alter @vclk[pulse] = [ 0 $vp 300n 10n 10n 490n 1u ]
alter @vburst[pulse] = [ 0 $vp 1.85u 2n 2n 14.667n 33.333n ]
alter @ven[pulse] = [ 0 $vp 50n 2n 2n 2.1u 10u ]
tran 0.1n 2.29u
let th = 0.2*$vp
let failed = 0
let gap_1m = 1
let gap_30m = 1
let width = 1

* gaps, as the later phase's rise less the earlier phase's fall, and widths
* clk_ro rises at 1.3 us and in the burst at 1.95, 1.983 and 2.017 us
foreach edge 1.29u 1.945u 1.978u 2.012u
  let t0 = $edge
  let r = 1
  let f = 1
  let w = 1
  meas tran r when v(phi1)=th rise=1 td=t0
  meas tran f when v(phi2)=th fall=1 td=t0
  meas tran w trig v(phi1) val=th rise=1 td=t0 targ v(phi1) val=th fall=1 td=t0
  if r > 0.5 or f > 0.5 or w > 0.5
    let failed = 1
  end
  if t0 < 1.5u
    let gap_1m = min(gap_1m, r - f)
  else
    let gap_30m = min(gap_30m, r - f)
    let width = min(width, w)
  end
end

* clk_ro falls at 0.8 us and in the burst at 1.967, 2.0 and 2.033 us
foreach edge 0.79u 1.962u 1.995u 2.028u
  let t0 = $edge
  let r = 1
  let f = 1
  let w = 1
  meas tran r when v(phi2)=th rise=1 td=t0
  meas tran f when v(phi1)=th fall=1 td=t0
  meas tran w trig v(phi2) val=th rise=1 td=t0 targ v(phi2) val=th fall=1 td=t0
  if r > 0.5 or f > 0.5 or w > 0.5
    let failed = 1
  end
  if t0 < 1.5u
    let gap_1m = min(gap_1m, r - f)
  else
    let gap_30m = min(gap_30m, r - f)
    let width = min(width, w)
  end
end

meas tran ivpin avg i(Vmeas) from=0.79u to=1.79u

* en low
meas tran phi1_off max v(phi1) from=2.2u to=2.29u
meas tran phi2_off max v(phi2) from=2.2u to=2.29u
let off_phi_max_v = max(phi1_off, phi2_off)
let off_selb_min_v = $vp
foreach bit 0 1 2 3 4 5
  meas tran level min v(selb$bit) from=2.2u to=2.29u
  let off_selb_min_v = min(off_selb_min_v, level)
end
meas tran tie_start min v(tie) from=0 to=40n
meas tran tie_off min v(tie) from=2.2u to=2.29u
let tie_en_low_min_v = min(tie_off, tie_start)

if failed = 0
  let gap_1m_ns = gap_1m*1e9
  let gap_30m_ns = gap_30m*1e9
  let gap_min_ns = min(gap_1m_ns, gap_30m_ns)
  let width_30m_ns = width*1e9
  echo "gap_1m_ns = $&gap_1m_ns"
  echo "gap_30m_ns = $&gap_30m_ns"
  echo "gap_min_ns = $&gap_min_ns"
  echo "width_30m_ns = $&width_30m_ns"
else
  echo "phase: an edge was not found"
end
let ivpin_ua = ivpin*1e6
echo "ivpin_ua = $&ivpin_ua"
echo "off_phi_max_v = $&off_phi_max_v"
echo "off_selb_min_v = $&off_selb_min_v"
echo "tie_en_low_min_v = $&tie_en_low_min_v"
rusage time
.endc
.end
