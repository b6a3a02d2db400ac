* whole loop from enable at the nominal code
.include cells/rail.spice

* battery
Vbat vbat_src 0 {vdd}
Rbat vbat_src vbat 1

.include benches/rail_fixture.inc

* reference copy of R_REF and C_S: phases held off until 30 us, then at exactly 1 MHz
Vp1 p1_src 0 pulse(0 {vpin} 30u 5n 5n 480n 1u)
Rp1 p1_src p1 1k
Vp2 p2_src 0 pulse(0 {vpin} 30.5u 5n 5n 480n 1u)
Rp2 p2_src p2 1k
Vref vdd_ref 0 0.4
Vxr x_ref 0 0.2
Xfcomp_ref vdd_ref 0 x_ref half_ref p1 p2
+ code0 code1 code2 code3 code4 code5 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 tie_ref
+ rail_fcomp
Rtie_ref tie_ref 0 10k
Rb0 codeb0 0 10k
Rb1 codeb1 vpin 10k
Rb2 codeb2 vpin 10k
Rb3 codeb3 0 10k
Rb4 codeb4 0 10k
Rb5 codeb5 vpin 10k

.control
set num_threads=1
save vdd clk_ro i(vxr) xrail.x xrail.half xrail.vctr
tran 10n 300u uic
wrdata loop_wave.txt v(vdd) v(clk_ro)

* lock
meas tran t_first when v(clk_ro)=0.6 rise=1 td=240u
meas tran t_last when v(clk_ro)=0.6 rise=51 td=240u
let f_ro = 50/(t_last - t_first)
meas tran vdd_lock avg v(vdd) from=240u to=300u
meas tran x_pp pp v(xrail.x) from=280u to=300u

* reference copy
meas tran i_r avg i(vxr) from=10u to=28u
meas tran i_rc avg i(vxr) from=40u to=100u
let f_target = 1e6*i_r/(i_r - i_rc)

let f_ro_mhz = f_ro/1e6
let f_target_mhz = f_target/1e6
let f_error_pct = 100*(f_ro/1e6 - 1)
let lock_error_pct = 100*(f_ro/f_target - 1)
let x_ripple_mv = 1000*x_pp
print f_ro_mhz f_target_mhz f_error_pct lock_error_pct vdd_lock x_ripple_mv
rusage time
.endc
.end
