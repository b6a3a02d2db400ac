* rail_fcomp alone at the corner's lock voltage: balance frequency, ripple, pole and lag at x, tie

* lock voltage of the corner
* A crossing corner's vlock replaces this guess from the battery, since signoff sets the corner's
* parameters again after the deck.
.param vlock = {vdd > 3 ? 0.27 : (vdd < 1.6 ? 0.48 : 0.39)}

* supplies
Vdd vdd 0 {vlock}
Vpin pin 0 {vpin}

* inner node held at half the supply, released for the free run
* The held current is integrated on cq by the simulator itself. An average of the sampled current
* misses charge at the phase edges, where the integration drops to first order. The hold sits on the
* inner node, since a hold at x would draw R_REF's current through the filter resistor.
Vxh xh 0 {vlock/2}
Rxh xf.inner xh 1
Fq 0 q vxh 1
Cq q 0 1p
.ic v(q)=0

* phases at 1 MHz from 1 us with 5 ns gaps, retimed for the free run
Vp1 p1_pulse 0 pulse(0 {vpin} 1u 5n 5n 485n 1u)
Rp1 p1_src phi1 1k
Vp2 p2_pulse 0 pulse(0 {vpin} 1.5u 5n 5n 485n 1u)
Rp2 p2_src phi2 1k

* phases swept in frequency for the lag run, zero until then
Vsweep1 p1_src p1_pulse pwl(0 0 1 0)
Vsweep2 p2_src p2_pulse pwl(0 0 1 0)

* x against the sweep at 43 kHz, in phase and in quadrature, integrated on 1 pF at 1 uA per volt
* A Hann window over two sweep periods from 9 us keeps the settling and the ripple out.
Bxsin 0 xsin i = 1e-6*v(x)*sin(2*pi*43k*time)*0.5*(1 - cos(pi*43k*(time - 9u)))*u(time - 9u)
Cxsin xsin 0 1p
Rxsin xsin 0 1e12
Bxcos 0 xcos i = 1e-6*v(x)*cos(2*pi*43k*time)*0.5*(1 - cos(pi*43k*(time - 9u)))*u(time - 9u)
Cxcos xcos 0 1p
Rxcos xcos 0 1e12
.ic v(xsin)=0 v(xcos)=0

* tie, low until the free run
Vtie tie_src 0 pulse(0 0 2u 5n 5n 4u 1)
Rtie tie_src tie 1k

* code groups: bits 0, 3 and 4 make code 25, bits 1 and 2 add up to 31, bit 5 is 32
Vg1 g1 0 0
Vgb1 gb1 0 {vpin}
Vg2 g2 0 0
Vgb2 gb2 0 {vpin}
Vg3 g3 0 0
Vgb3 gb3 0 {vpin}
Rs0 g1 sel0 10k
Rs3 g1 sel3 10k
Rs4 g1 sel4 10k
Rs1 g2 sel1 10k
Rs2 g2 sel2 10k
Rs5 g3 sel5 10k
Rb0 gb1 selb0 10k
Rb3 gb1 selb3 10k
Rb4 gb1 selb4 10k
Rb1 gb2 selb1 10k
Rb2 gb2 selb2 10k
Rb5 gb3 selb5 10k

Xf vdd 0 x half phi1 phi2 sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5 tie
+ rail_fcomp

* load at x: the integrator's input pair, 85 to 94 fF at the three corners, and the wiring
Cin x 0 100f

.control
set num_threads=1
save x half q pin xsin xcos

* balance at codes 0, 25, 31, 32 and 63: f_clk times the current of R_REF over the array's current
* Results are kept in variables, since each analysis starts a new plot.
op
let vp = v(pin)
set vp = "$&vp"
foreach code 0 25 31 32 63
  alter vg1 dc = 0
  alter vgb1 dc = $vp
  alter vg2 dc = 0
  alter vgb2 dc = $vp
  alter vg3 dc = 0
  alter vgb3 dc = $vp
  if $code = 25 or $code = 31 or $code = 63
    alter vg1 dc = $vp
    alter vgb1 dc = 0
  end
  if $code = 31 or $code = 63
    alter vg2 dc = $vp
    alter vgb2 dc = 0
  end
  if $code = 32 or $code = 63
    alter vg3 dc = $vp
    alter vgb3 dc = 0
  end
  tran 5n 4.3u
  meas tran q0 find v(q) at=0.2u
  meas tran q1 find v(q) at=0.9u
  meas tran q2 find v(q) at=2.25u
  meas tran q3 find v(q) at=4.25u
  let i_ref = (q1 - q0)/0.7
  let i_on = (q3 - q2)/2
  let f_bal = i_ref/(i_ref - i_on)
  set f_bal_c{$code} = "$&f_bal"
  echo "f_bal_c{$code}_mhz = $&f_bal"
end

* step from code 31 to 32 against the mean step, both as charge per period
let lsb = (1/$f_bal_c63 - 1/$f_bal_c0)/63
let msb_step_lsb = (1/$f_bal_c32 - 1/$f_bal_c31)/lsb
echo "msb_step_lsb = $&msb_step_lsb"

* free run at code 25: tie high from the operating point to 6 us with the phases low, then clocked at
* the balance
alter vg1 dc = $vp
alter vgb1 dc = 0
alter vg2 dc = 0
alter vgb2 dc = $vp
alter vg3 dc = 0
alter vgb3 dc = $vp
alter rxh = 1e15
let per = 1u/$f_bal_c25
let pw = per/2 - 15n
let td2 = 6u + per/2
let t_stop = 6u + 16*per
set per = "$&per"
set t_stop = "$&t_stop"
alter @vp1[pulse] = [ 0 $vp 6u 5n 5n $&pw $&per ]
alter @vp2[pulse] = [ 0 $vp $&td2 5n 5n $&pw $&per ]
alter @vtie[pulse] = [ $vp 0 5.995u 5n 5n 1 2 ]
tran 5n $t_stop
let per = $per
let t_stop = $t_stop

* tie, just before it opens
meas tran tie_x find v(x) at=5.9u
meas tran tie_half find v(half) at=5.9u
let tie_error_mv = 1000*(tie_x - tie_half)
echo "tie_error_mv = $&tie_error_mv"

* pole at x and at half from the settling after the tie opens, x sampled before phase edges
let t1 = 6u + per - 2n
let t2 = 6u + 4*per - 2n
let t3 = 6u + 16*per - 2n
meas tran x1 find v(x) at=$&t1
meas tran x2 find v(x) at=$&t2
meas tran x3 find v(x) at=$&t3
meas tran h1 find v(half) at=$&t1
meas tran h2 find v(half) at=$&t2
meas tran h3 find v(half) at=$&t3
let tau_x = 3*per/ln((x1 - x3)/(x2 - x3))
let tau_half = 3*per/ln((h1 - h3)/(h2 - h3))
let pole_x_khz = 1/(2*pi*tau_x)/1e3
let pole_half_khz = 1/(2*pi*tau_half)/1e3
echo "pole_x_khz = $&pole_x_khz"
echo "pole_half_khz = $&pole_half_khz"

* ripple at lock
let t_r = 6u + 13*per
meas tran x_pp pp v(x) from=$&t_r to=$&t_stop
meas tran x_avg avg v(x) from=$&t_r to=$&t_stop
meas tran half_avg avg v(half) from=$&t_r to=$&t_stop
let x_ripple_mv = 1000*x_pp
let x_offset_mv = 1000*(x_avg - half_avg)
echo "x_ripple_mv = $&x_ripple_mv"
echo "x_offset_mv = $&x_offset_mv"

* averaging lag: the clock swept by 3 % at 43 kHz
* The clock's phase in cycles is f_clk (t - m cos(w t)/w) + m f_clk/w, so its frequency is
* f_clk (1 + m sin(w t)). Three Newton steps find where the phase reaches each edge. A phase rises
* 0.01 cycle after its half cycle starts and falls 0.01 cycle before it ends. The phases are pwl
* corners, since edges that the time step has to find move with the step by a few percent of the sweep.
alter @vp1[pulse] = [ 0 0 1 5n 5n 1u 2 ]
alter @vp2[pulse] = [ 0 0 1 5n 5n 1u 2 ]
alter @vtie[pulse] = [ 0 0 1 5n 5n 1u 2 ]
let f0 = $f_bal_c25*1e6
let wm = 2*pi*43k
let m = 0.03
let t_b = 9u + 2/43k
set t_b = "$&t_b"
let half_cycle = vector(2)
let cycles = floor(f0*t_b) + 2
set sweep1 = ( 0 0 )
set sweep2 = ( 0 0 )
let k = 0
repeat $&cycles
  let t_rise = (k + 0.5*half_cycle + 0.01)/f0
  let t_fall = (k + 0.5*half_cycle + 0.49)/f0
  repeat 3
    let t_rise = t_rise - (f0*(t_rise - m*cos(wm*t_rise)/wm) + m*f0/wm - k - 0.5*half_cycle - 0.01)/(f0*(1 + m*sin(wm*t_rise)))
    let t_fall = t_fall - (f0*(t_fall - m*cos(wm*t_fall)/wm) + m*f0/wm - k - 0.5*half_cycle - 0.49)/(f0*(1 + m*sin(wm*t_fall)))
  end
  let rise1_start = t_rise[0] - 2.5n
  let rise1_end = t_rise[0] + 2.5n
  let fall1_start = t_fall[0] - 2.5n
  let fall1_end = t_fall[0] + 2.5n
  let rise2_start = t_rise[1] - 2.5n
  let rise2_end = t_rise[1] + 2.5n
  let fall2_start = t_fall[1] - 2.5n
  let fall2_end = t_fall[1] + 2.5n
  set sweep1 = ( $sweep1 $&rise1_start 0 $&rise1_end $vp $&fall1_start $vp $&fall1_end 0 )
  set sweep2 = ( $sweep2 $&rise2_start 0 $&rise2_end $vp $&fall2_start $vp $&fall2_end 0 )
  let k = k + 1
end
alter @vsweep1[pwl] = [ $sweep1 ]
alter @vsweep2[pwl] = [ $sweep2 ]
tran 5n $t_b

* x falls as f rises, so the lag is the phase of -x behind the sweep
let x_sin = 1e-6*v(xsin)[length(time) - 1]
let x_cos = 1e-6*v(xcos)[length(time) - 1]
let x_lag_43k_deg = atan(x_cos/(-x_sin))*180/pi
let lag_130k_pole_deg = atan(43/130)*180/pi
let x_sweep_mv = 1000*2*43k*sqrt(x_sin^2 + x_cos^2)
echo "x_lag_43k_deg = $&x_lag_43k_deg"
echo "lag_130k_pole_deg = $&lag_130k_pole_deg"
echo "x_sweep_mv = $&x_sweep_mv"
rusage time
.endc
.end
