* rail_ring frequency, swing and current against V_DD

* regulated supply and its decoupling
Vsupply supply 0 0.4
Rsupply supply vdd 100
XC1 vdd 0 cap_cmim w=129u l=129u
XC2 vdd 0 cap_cmim w=129u l=129u
XC3 vdd 0 cap_cmim w=129u l=129u
XC4 vdd 0 cap_cmim w=129u l=129u

* pin supply and enable
Vpin pin 0 {vpin}
Rpin pin vpin 50
Ven enable 0 pulse(0 {vpin} 20n 2n 2n 1 2)
Ren enable en 1k

Xring vdd vpin 0 en clk_ro held rail_ring

* clk_ro load, one inverter input and its wire estimate
Xload clk_ro load vpin 0 rail_ring_inv
Cload clk_ro 0 2f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(clk_ro) v(vpin) v(xring.tap) i(Vsupply) i(Vpin)

* last two slots are the lock search, started from the 0.4 V point with k_v = 23/V
let supplies = vector(7)
let supplies[0] = 0.25
let supplies[1] = 0.4
let supplies[2] = 0.6
let supplies[3] = 0.95
let supplies[4] = 1.1
let spans = vector(7)
let spans[0] = 4.5u
let spans[1] = 400n
let spans[2] = 85n
let spans[3] = 45n
let spans[4] = 41n
let spans[5] = 13.5u
let spans[6] = 13.5u
let frequencies = vector(7)
let swings = vector(7)
let slope = 23

let point = 0
while point < 7
  if point = 5
    let supplies[5] = supplies[1] + ln(1e6 / frequencies[1]) / slope
  end
  if point = 6
    let slope = ln(frequencies[5] / frequencies[1]) / (supplies[5] - supplies[1])
    let supplies[6] = supplies[5] + ln(1e6 / frequencies[5]) / slope
  end
  if point > 4
    let supplies[point] = max(0.2, min(0.7, supplies[point]))
  end
  let vnow = supplies[point]
  alter vsupply dc = $&vnow

  * rerun until 13 rising edges fit, the window set from the first two edges once seen
  let span = spans[point]
  let attempt = 0
  let done = 0
  while attempt < 8
    let step = span / 10000
    tran $&step $&span
    let half = v(vpin)[0] / 2
    let edge1 = -1
    let edge2 = -1
    let edge3 = -1
    let edge13 = -1
    meas tran edge1 when v(clk_ro)=$&half rise=1
    meas tran edge2 when v(clk_ro)=$&half rise=2
    meas tran edge3 when v(clk_ro)=$&half rise=3
    meas tran edge13 when v(clk_ro)=$&half rise=13
    if edge13 > 0
      let done = 1
      break
    end

    * a ring that runs while clk_ro stands still is a shifter stall, and a longer run will not help
    let tap_half = vnow / 2
    let tap3 = -1
    meas tran tap3 when v(xring.tap)=$&tap_half rise=3
    if tap3 > 0
      if edge2 < 0
        break
      end
    end
    if edge2 > edge1
      let span = edge2 + 11.5 * (edge2 - edge1)
    else
      let span = span * 4
    end
    let attempt = attempt + 1
  end

  if done = 1
    let frequencies[point] = 10 / (edge13 - edge3)
    let clk_low = -1
    let clk_high = -1
    meas tran clk_low min v(clk_ro) from=$&edge3 to=$&edge13
    meas tran clk_high max v(clk_ro) from=$&edge3 to=$&edge13
    let swings[point] = 100 * (min(clk_high, v(vpin)[0]) - max(clk_low, 0)) / v(vpin)[0]
    if point = 1
      let idd = 1
      let ivpin = 1
      meas tran idd avg i(Vsupply) from=$&edge3 to=$&edge13
      meas tran ivpin avg i(Vpin) from=$&edge3 to=$&edge13
      if idd < 0
        let idd_ua = -1e6 * idd
        echo "idd_ua = $&idd_ua"
      end
      if ivpin < 0
        let ivpin_ua = -1e6 * ivpin
        echo "ivpin_ua = $&ivpin_ua"
      end
    end
  else
    echo "no clock at clk_ro, V_DD = $&vnow"
    let frequencies[point] = 0
  end
  let point = point + 1
end

let f_ro_mhz_025 = frequencies[0] / 1e6
let f_ro_mhz_040 = frequencies[1] / 1e6
let f_ro_mhz_060 = frequencies[2] / 1e6
let f_ro_mhz_095 = frequencies[3] / 1e6
let f_ro_mhz_110 = frequencies[4] / 1e6
let swing_pct_025 = swings[0]
let swing_pct_040 = swings[1]
let swing_pct_060 = swings[2]
let swing_pct_095 = swings[3]
let swing_pct_110 = swings[4]
let slope = ln(frequencies[6] / frequencies[5]) / (supplies[6] - supplies[5])
let vdd_lock_mv = 1000 * (supplies[6] + ln(1e6 / frequencies[6]) / slope)
let k_v = slope
echo "f_ro_mhz_025 = $&f_ro_mhz_025"
echo "f_ro_mhz_040 = $&f_ro_mhz_040"
echo "f_ro_mhz_060 = $&f_ro_mhz_060"
echo "f_ro_mhz_095 = $&f_ro_mhz_095"
echo "f_ro_mhz_110 = $&f_ro_mhz_110"
echo "swing_pct_025 = $&swing_pct_025"
echo "swing_pct_040 = $&swing_pct_040"
echo "swing_pct_060 = $&swing_pct_060"
echo "swing_pct_095 = $&swing_pct_095"
echo "swing_pct_110 = $&swing_pct_110"
echo "vdd_lock_mv = $&vdd_lock_mv"
echo "k_v = $&k_v"
rusage time
.endc

.end
