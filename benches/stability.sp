* whole-loop gain by series injection at vctr
* the six blocks are placed here, not through rail, so that the tone source can sit between
* the integrator output and the pass stage

* battery
Vbat vbat_src 0 {vdd}
Rbat vbat_src vbat 1

* pin supply, enable, code 25
Vpin vpin_src 0 {vpin}
Rpin vpin_src vpin 10
Ven en_src 0 pulse(0 {vpin} 2u 10n 10n 1 2)
Ren en_src en 1k
Rc0 code0 vpin 10k
Rc1 code1 0 10k
Rc2 code2 0 10k
Rc3 code3 vpin 10k
Rc4 code4 vpin 10k
Rc5 code5 0 10k
Cclk clk_ro 0 2f

.include benches/load_sink.inc

* regulator
Xbias vbat 0 en vpin ibn ibp ibn_pass en_bat rail_bias
Xring vdd vpin 0 en clk_ro rail_ring
Xphase vpin 0 clk_ro en code0 code1 code2 code3 code4 code5 phi1 phi2
+ sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5
+ rail_phase
Xfcomp vdd 0 x half phi1 phi2
+ sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5
+ rail_fcomp
Xinteg vbat 0 x half vdd ibn ibp ibn_pass en_bat vctr_out rail_integ
Xpass vbat 0 vctr vdd ibn_pass rail_pass

* wire estimates, as in rail
Cphi1 phi1 0 10f
Cphi2 phi2 0 10f
Cvctr vctr 0 5f
Cx x 0 5f
Chalf half 0 5f

* five tones at harmonics of 6.25 kHz, 0.2 mV each
Vt1 vctr t1 sin(0 0.2m 6.25k)
Vt2 t1 t2 sin(0 0.2m 12.5k)
Vt3 t2 t3 sin(0 0.2m 18.75k)
Vt4 t3 t4 sin(0 0.2m 25k)
Vt5 t4 vctr_out sin(0 0.2m 31.25k)

.control
set num_threads=1
set nfreqs=6
set fourgridsize=4096
save vctr vctr_out vdd
tran 10n 300u uic
fourier 6.25k v(vctr_out) v(vctr)

* loop gain T = -v(vctr_out)/v(vctr) at each tone
let gain_db = vector(6)
let phase_deg = vector(6)
let k = 1
while k < 6
  let gain_db[k] = 20*log10(fourier11[1][k]/fourier12[1][k])
  let phase = fourier11[2][k] - fourier12[2][k] + 180
  while phase > 0
    let phase = phase - 360
  end
  while phase < -360
    let phase = phase + 360
  end
  let phase_deg[k] = phase
  let k = k + 1
end
print gain_db phase_deg

* unity gain between two tones, phase interpolated on log frequency
let k = 1
let found = 0
while k < 5
  if found = 0
    if gain_db[k] >= 0
      if gain_db[k+1] < 0
        let share = gain_db[k]/(gain_db[k] - gain_db[k+1])
        let f_low = 6.25e3*k
        let f_c = f_low*exp(share*ln((k+1)/k))
        let pm_deg = 180 + phase_deg[k] + share*(phase_deg[k+1] - phase_deg[k])
        let f_c_khz = f_c/1e3
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found = 1
  print pm_deg f_c_khz
else
  echo "no unity-gain crossing between 6.25 and 31.25 kHz"
end
rusage time
.endc
.end
