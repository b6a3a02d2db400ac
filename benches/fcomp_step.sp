* rail_fcomp alone at the corner's lock voltage: balance frequency at every code and the steps between them

* lock voltage of the corner
.param vlock = {vdd > 3 ? 0.27 : (vdd < 1.6 ? 0.48 : 0.39)}

* supplies
Vdd vdd 0 {vlock}
Vpin pin 0 {vpin}

* inner node held at half the supply
* The held current is integrated on cq by the simulator itself. An average of the sampled current
* misses charge at the phase edges, where the integration drops to first order, and that error grows
* with the time step. The hold sits on inner, since a hold at x would draw R_REF's current through the
* filter resistor.
Vxh xh 0 {vlock/2}
Rxh xdut.inner xh 1
* The mirror starts after the operating point, and the leak gives q a dc path there.
Bq 0 q i = i(vxh)*u(time - 1p)
Cq q 0 1p
Rq q 0 1e12

* phases at 1 MHz from 1 us with 5 ns gaps
* Phi2 is high from the operating point to 0.1 us, so that both buses start from a defined state.
* With both phases low the buses float, and at slow_cold the operating point then failed gmin and
* source stepping on most codes.
Vp1 p1_src 0 pulse(0 {vpin} 1u 5n 5n 485n 1u)
Rp1 p1_src phi1 1k
Vp2 p2_pulse 0 pulse(0 {vpin} 1.5u 5n 5n 485n 1u)
Vp2init p2_src p2_pulse pwl(0 {vpin} 0.1u {vpin} 0.105u 0)
Rp2 p2_src phi2 1k

* tie low
Vtie tie_src 0 0
Rtie tie_src tie 1k

* code bits, set by the control block
Vs0 s0_src 0 0
Vs1 s1_src 0 0
Vs2 s2_src 0 0
Vs3 s3_src 0 0
Vs4 s4_src 0 0
Vs5 s5_src 0 0
Vb0 b0_src 0 {vpin}
Vb1 b1_src 0 {vpin}
Vb2 b2_src 0 {vpin}
Vb3 b3_src 0 {vpin}
Vb4 b4_src 0 {vpin}
Vb5 b5_src 0 {vpin}
Rs0 s0_src sel0 10k
Rs1 s1_src sel1 10k
Rs2 s2_src sel2 10k
Rs3 s3_src sel3 10k
Rs4 s4_src sel4 10k
Rs5 s5_src sel5 10k
Rb0 b0_src selb0 10k
Rb1 b1_src selb1 10k
Rb2 b2_src selb2 10k
Rb3 b3_src selb3 10k
Rb4 b4_src selb4 10k
Rb5 b5_src selb5 10k

Xdut vdd 0 x half phi1 phi2 sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5 tie
+ rail_fcomp

* load at x: the integrator's input pair and the wiring
Cin x 0 100f

.control
set num_threads=1
save q pin

* At the project's reltol of 1e-4 the balance of each code scatters by about 0.03 %, which moves a
* step by 0.04 points, and at 1e-5 still by 0.01 %, so the runs here tighten it a hundredfold.
option reltol=1e-6

* balance at each code: f_clk times the current of R_REF over the array's current
* Only the last code's balance is kept between runs, in a variable, and each run's plot is dropped.
* The netlist starts at code 0, and each run sets the bits of the next from its own pin supply.
set f_prev = 0
set step_max = -1e9
set step_min = 1e9
set code = 0
repeat 64
  tran 5n 3.3u
  meas tran q0 find v(q) at=0.2u
  meas tran q1 find v(q) at=0.9u
  meas tran q2 find v(q) at=1.25u
  meas tran q3 find v(q) at=3.25u
  let i_ref = (q1 - q0)/0.7
  let i_on = (q3 - q2)/2
  let f_bal = i_ref/(i_ref - i_on)
  echo "code $code balance $&f_bal MHz"
  if $code = 0 or $code = 25 or $code = 63
    echo "fbal{$code}_mhz = $&f_bal"
  end

  * step as the fall of the balance from the code below, in percent of it
  if $code > 0
    let step = 100*($f_prev - f_bal)/$f_prev
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
  end
  set f_prev = "$&f_bal"

  * bits of the next code
  let next = $code + 1
  let rest = next
  let vp = v(pin)[0]
  foreach bit 0 1 2 3 4 5
    let on = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let v_sel = vp*on
    let v_selb = vp*(1 - on)
    alter vs{$bit} dc = $&v_sel
    alter vb{$bit} dc = $&v_selb
  end
  set code = "$&next"
  destroy all
end
echo "step_max_pct = $step_max"
echo "step_min_pct = $step_min"
rusage time
.endc
.end
