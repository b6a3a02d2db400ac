rail_bias start-up from a slow battery ramp, and the vpin-good gate

* supplies
Vbat bat_src 0 pwl(0 0 1m {vdd})
Rbat bat_src vbat 10
Vpin pin_src 0 pwl(0 0 5u {vpin})
Rpin pin_src vpin 100
Ven en_src 0 pwl(0 0 20u 0 20.1u {vpin} 1.1m {vpin} 1.1001m 0)
Ren en_src en 10k

* reference under test
Vsupply vbat bat_dut 0
Xbias bat_dut 0 en vpin ibn ibp ibn_pass en_bat rail_bias
Cen en_bat 0 50f   ; hv gates of the other blocks and wire

* consumers
Vibn load_ibn ibn 0
XLN load_ibn load_ibn vbat vbat sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Vpass load_pass ibn_pass 0
XLP load_pass load_pass vbat vbat sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Vibp ibp load_ibp 0
XLB load_ibp load_ibp 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* second copy on its own battery: en held high, vpin missing until 1.03 ms and lost again at 1.07 ms
Vbat2 bat2_src 0 pwl(0 0 1m {vdd})
Rbat2 bat2_src vbat2 10
Vpin2 pin2_src 0 pwl(0 0 1.03m 0 1.0301m {vpin} 1.07m {vpin} 1.0701m 0)
Rpin2 pin2_src vpin2 100
Ven2 en2_src 0 pwl(0 0 20u 0 20.1u {vpin})
Ren2 en2_src en2 10k
Vsupply2 vbat2 bat_dut2 0
Xlost bat_dut2 0 en2 vpin2 ibn2 ibp2 ibn_pass2 en_bat2 rail_bias
Cen2 en_bat2 0 50f   ; hv gates of the other blocks and wire
XLN2 ibn2 ibn2 vbat2 vbat2 sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XLP2 ibn_pass2 ibn_pass2 vbat2 vbat2 sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Vibp2 ibp2 load_ibp2 0
XLB2 load_ibp2 load_ibp2 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

.option method=gear reltol=1e-4
.save v(vbat) v(vpin) v(en_bat) v(en_bat2) i(Vsupply) i(Vsupply2) i(Vibn) i(Vpass) i(Vibp) i(Vibp2)

.control
set num_threads=1
tran 50n 1.2m 0 200n

let ibn = i(Vibn)
let ibp = i(Vibp)
let ipass = i(Vpass)
let iq = i(Vsupply) - i(Vibp)
let iq2 = i(Vsupply2) - i(Vibp2)

meas tran ibn_final avg ibn from=1.09m to=1.1m
meas tran ibp_final avg ibp from=1.09m to=1.1m
meas tran ipass_final avg ipass from=1.09m to=1.1m
meas tran iq_final avg iq from=1.09m to=1.1m
meas tran t_half when ibn='0.5*ibn_final' cross=1
meas tran vbat_half find v(vbat) when ibn='0.5*ibn_final' cross=1
meas tran t_line when v(vbat)=1.45 cross=1
meas tran ibn_line_max max ibn from=t_line to=1m
meas tran ibn_line_min min ibn from=t_line to=1m
meas tran en_bat_on find v(en_bat) at=1.1m
meas tran ibn_off find ibn at=1.2m
meas tran ibp_off find ibp at=1.2m
meas tran iq_off find iq at=1.2m
meas tran en_bat_off find v(en_bat) at=1.2m
meas tran en_bat2_nopin max v(en_bat2) from=0 to=1.03m
meas tran iq2_nopin avg iq2 from=0.9m to=1.03m
meas tran en_bat2_pin find v(en_bat2) at=1.065m
meas tran en_bat2_lost find v(en_bat2) at=1.1m
meas tran ibp2_lost find i(Vibp2) at=1.2m
meas tran ibp2_final avg i(Vibp2) from=1.06m to=1.07m

* last exit from the 5 % band: reference after the ramp, second copy after vpin returns
let t = time
let n = length(t)
let band = abs(ibn - ibn_final) - 0.05*abs(ibn_final)
let band2 = abs(i(Vibp2) - ibp2_final) - 0.05*abs(ibp2_final)
let t_out = 0
let t_out2 = 1.03m
let k = 0
while k < n
  if t[k] > 1.1m
    break
  end
  if band[k] > 0
    let t_out = t[k]
  end
  if t[k] < 1.07m
    if band2[k] > 0
      let t_out2 = t[k]
    end
  end
  let k = k + 1
end
* t_bias_us: the later of the two starts, after the ramp and after enable with the battery up
if ibn_final > 1n
  if ibp2_final > 1n
    let t_ramp_us = (t_out - 1m)*1e6
    if t_ramp_us < 0
      let t_ramp_us = 0
    end
    let t_wake_us = (t_out2 - 1.03m)*1e6
    let t_bias_us = t_ramp_us
    if t_wake_us > t_bias_us
      let t_bias_us = t_wake_us
    end
    let t_band_us = t_out*1e6
    echo "t_bias_us = $&t_bias_us"
    echo "t_ramp_us = $&t_ramp_us"
    echo "t_wake_us = $&t_wake_us"
    echo "t_band_us = $&t_band_us"
  else
    echo "startup: second copy did not start with vpin"
  end
else
  echo "startup: reference did not start"
end

let ibn_na = ibn_final*1e9
let ibp_na = ibp_final*1e9
let ibn_pass_na = ipass_final*1e9
let iq_bias_na = iq_final*1e9
let en_bat_v = en_bat_on
let ibn_off_na = ibn_off*1e9
let ibp_off_na = ibp_off*1e9
let iq_off_na = iq_off*1e9
let en_bat_off_v = en_bat_off
let en_bat_nopin_max_v = en_bat2_nopin
let iq_nopin_na = iq2_nopin*1e9
let en_bat_pin_v = en_bat2_pin
let en_bat_lost_v = en_bat2_lost
let ibp_lost_na = ibp2_lost*1e9
let t_half_us = t_half*1e6
let vbat_start_v = vbat_half
let ibn_line_pct = (ibn_line_max - ibn_line_min)/ibn_final*100
echo "t_half_us = $&t_half_us"
echo "vbat_start_v = $&vbat_start_v"
echo "ibn_line_pct = $&ibn_line_pct"
echo "ibn_na = $&ibn_na"
echo "ibp_na = $&ibp_na"
echo "ibn_pass_na = $&ibn_pass_na"
echo "iq_bias_na = $&iq_bias_na"
echo "en_bat_v = $&en_bat_v"
echo "ibn_off_na = $&ibn_off_na"
echo "ibp_off_na = $&ibp_off_na"
echo "iq_off_na = $&iq_off_na"
echo "en_bat_off_v = $&en_bat_off_v"
echo "en_bat_nopin_max_v = $&en_bat_nopin_max_v"
echo "iq_nopin_na = $&iq_nopin_na"
echo "en_bat_pin_v = $&en_bat_pin_v"
echo "en_bat_lost_v = $&en_bat_lost_v"
echo "ibp_lost_na = $&ibp_lost_na"
rusage time
.endc
.end
