* whole loop from enable at the nominal code
.include cells/rail.spice

* battery
Vbat vbat 0 pwl(0 0 0.2u {vdd})

.include benches/pins.inc
Xrail vbat vpin 0 vdd en code0 code1 code2 code3 code4 code5 clk_ro rail

* reference copy of R_REF and C_S at the corner's lock voltage
* phases held off until 20 us, then at exactly 1 MHz, with the copy's inner node held at half the supply
* The hold sits on the inner node, since a hold at x_ref would draw R_REF's current through the filter
* resistor.
* The held current is integrated on cq by the simulator itself; an average of the sampled
* current misses charge at the phase edges.
.param vlock = {vdd > 3 ? 0.27 : (vdd < 1.6 ? 0.48 : 0.39)}
Vp1 p1_src 0 pulse(0 {vpin} 20u 5n 5n 480n 1u)
Rp1 p1_src p1 1k
Vp2 p2_src 0 pulse(0 {vpin} 20.5u 5n 5n 480n 1u)
Rp2 p2_src p2 1k
Vref vdd_ref 0 {vlock}
Vxr xh 0 {vlock/2}
Rxh xfcomp_ref.inner xh 1
Fq 0 q vxr 1
Cq q 0 10p
Xfcomp_ref vdd_ref 0 x_ref half_ref p1 p2
+ code0 code1 code2 code3 code4 code5 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 tie_ref
+ rail_fcomp
Rb0 codeb0 0 10k
Rb1 codeb1 vpin 10k
Rb2 codeb2 vpin 10k
Rb3 codeb3 0 10k
Rb4 codeb4 0 10k
Rb5 codeb5 vpin 10k
Rtie tie_ref 0 10k

.control
set num_threads=1
save v(vdd) v(clk_ro) v(q) v(xrail.x) v(xrail.xloop.vctr)
tran 10n 100u uic
wrdata clk.txt v(clk_ro)
wrdata loop_wave.txt v(vdd) v(xrail.xloop.vctr) v(clk_ro)

* balance frequency of the copy: R_REF current alone, then with the array at 1 MHz
meas tran q_a find v(q) at=6u
meas tran q_b find v(q) at=19u
meas tran q_c find v(q) at=40u
meas tran q_d find v(q) at=99u
let i_r = 10p*(q_b - q_a)/13u
let i_rc = 10p*(q_d - q_c)/59u
let f_target_mhz = i_r/(i_r - i_rc)

meas tran vdd_lock avg v(vdd) from=85u to=100u
meas tran x_pp pp v(xrail.x) from=90u to=100u
let x_ripple_mv = 1000*x_pp
print f_target_mhz vdd_lock x_ripple_mv
rusage time
.endc
.end
