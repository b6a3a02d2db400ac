* rail_phase gaps at 1 MHz and 30 MHz, selects, en low

* supply and inputs
Vpin pin_src 0 {vpin}
Rpin pin_src pin_node 10
Vmeas pin_node vpin 0
Vclk clk_src 0 pwl(0.000n 0 500.000n 0 510.000n {vpin} 1000.000n {vpin} 1010.000n 0 1500.000n 0
+ 1510.000n {vpin} 2000.000n {vpin} 2010.000n 0 2500.000n 0 2510.000n {vpin} 3000.000n {vpin}
+ 3010.000n 0 3500.000n 0 3510.000n {vpin} 4000.000n {vpin} 4010.000n 0 4500.000n 0 4502.000n
+ {vpin} 4516.667n {vpin} 4518.667n 0 4533.333n 0 4535.333n {vpin} 4550.000n {vpin} 4552.000n 0
+ 4566.667n 0 4568.667n {vpin} 4583.333n {vpin} 4585.333n 0 4600.000n 0 4602.000n {vpin}
+ 4616.667n {vpin} 4618.667n 0 4633.333n 0 4635.333n {vpin} 4650.000n {vpin} 4652.000n 0
+ 4666.667n 0 4668.667n {vpin} 4683.333n {vpin} 4685.333n 0 4700.000n 0 4702.000n {vpin}
+ 4716.667n {vpin} 4718.667n 0 4733.333n 0 4735.333n {vpin} 4750.000n {vpin} 4752.000n 0
+ 4766.667n 0 4768.667n {vpin} 4783.333n {vpin} 4785.333n 0 4800.000n 0 4802.000n {vpin}
+ 4816.667n {vpin} 4818.667n 0 4833.333n 0 4835.333n {vpin} 4850.000n {vpin} 4852.000n 0
+ 4866.667n 0 4868.667n {vpin} 4883.333n {vpin} 4885.333n 0 4900.000n 0 4902.000n {vpin}
+ 4916.667n {vpin} 4918.667n 0 4933.333n 0 4935.333n {vpin} 4950.000n {vpin} 4952.000n 0
+ 4966.667n 0 4968.667n {vpin} 4983.333n {vpin} 4985.333n 0 5000.000n 0 5002.000n {vpin}
+ 5016.667n {vpin} 5018.667n 0 5033.333n 0 5035.333n {vpin} 5050.000n {vpin} 5052.000n 0
+ 5066.667n 0 5068.667n {vpin} 5083.333n {vpin} 5085.333n 0 5100.000n 0 5102.000n {vpin}
+ 5116.667n {vpin} 5118.667n 0 5133.333n 0 5135.333n {vpin} 5150.000n {vpin} 5152.000n 0
+ 5166.667n 0 5168.667n {vpin} 5183.333n {vpin} 5185.333n 0 5200.000n 0 5202.000n {vpin}
+ 5216.667n {vpin} 5218.667n 0)
Rclk clk_src clk_ro 1k
Ven en_src 0 pwl(0 0 100n 0 102n {vpin} 4.9u {vpin} 4.902u 0)
Ren en_src en 1k
Rcode0 vpin code0 10k
Rcode1 code1 0 10k
Rcode2 code2 0 10k
Rcode3 vpin code3 10k
Rcode4 vpin code4 10k
Rcode5 code5 0 10k

Xphase vpin 0 clk_ro en code0 code1 code2 code3 code4 code5 phi1 phi2
+ sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5 rail_phase

* switch gates and wires
XL1 0 phi1 0 0 sg13_lv_nmos w=7u l=0.13u ng=14 as=1.6p ad=1.6p ps=20u pd=20u    ; 14 switches of 0.5u
XL2 0 phi2 0 0 sg13_lv_nmos w=7u l=0.13u ng=14 as=1.6p ad=1.6p ps=20u pd=20u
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

.control
set num_threads=1
tran 0.1n 5.233u
meas tran vp avg v(vpin) from=0.2u to=0.4u
let th = 0.2*vp
let gap_min = 1
let failed = 0

* gaps at a rising and a falling clock edge, at 1 MHz and at 30 MHz
foreach edge 2.5u 4.7u
  let tr = $edge
  let tf = $edge + 0.5u
  if tr > 4u
    let tf = tr + 16.667n
  end
  let r = 1
  let f = 1
  meas tran r when v(phi1)=th rise=1 td=tr
  meas tran f when v(phi2)=th fall=1 td=tr
  if r > 0.5 or f > 0.5
    let failed = 1
  end
  let g = r - f
  if g < gap_min
    let gap_min = g
  end
  let r = 1
  let f = 1
  meas tran r when v(phi2)=th rise=1 td=tf
  meas tran f when v(phi1)=th fall=1 td=tf
  if r > 0.5 or f > 0.5
    let failed = 1
  end
  let g = r - f
  if g < gap_min
    let gap_min = g
  end
end

* phase width at 30 MHz
let w1 = 1
let w2 = 1
meas tran w1 trig v(phi1) val=th rise=1 td=4.7u targ v(phi1) val=th fall=1 td=4.7u
meas tran w2 trig v(phi2) val=th rise=1 td=4.7167u targ v(phi2) val=th fall=1 td=4.7167u
if w1 > 0.5 or w2 > 0.5
  let failed = 1
end

* selects for code 25, then all off with en low
meas tran s_on min v(sel0) from=1u to=4.8u
meas tran s_off max v(sel1) from=1u to=4.8u
meas tran phi_off_max_v max v(phi1) from=5.05u to=5.2u
meas tran phi2_off max v(phi2) from=5.05u to=5.2u
meas tran sel_off max v(sel3) from=5.05u to=5.2u
if phi2_off > phi_off_max_v
  let phi_off_max_v = phi2_off
end

meas tran ivpin avg i(Vmeas) from=1.5u to=3.5u

if failed = 0
  let gap_min_ns = gap_min*1e9
  let width = w1
  if w2 < width
    let width = w2
  end
  let width_30m_ns = width*1e9
  echo "gap_min_ns = $&gap_min_ns"
  echo "width_30m_ns = $&width_30m_ns"
else
  echo "phase: an edge was not found"
end
let ivpin_ua = ivpin*1e6
echo "ivpin_ua = $&ivpin_ua"
echo "sel_on_min_v = $&s_on"
echo "sel_off_max_v = $&s_off"
echo "off_phi_max_v = $&phi_off_max_v"
echo "off_sel_max_v = $&sel_off"
rusage time
.endc
.end
