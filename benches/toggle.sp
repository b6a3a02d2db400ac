* en low for 20 us at lock with V_DD still up, then high again
.include cells/rail.spice

* battery
Vbat vbat 0 pwl(0 0 0.2u {vdd})

* pin supply, enable from 1 to 70 us and again from 90 us, code 25
Vpin vpin 0 pwl(0 0 0.2u {vpin})
Ven en_src 0 pwl(0 0 1u 0 1.01u {vpin} 70u {vpin} 70.01u 0 90u 0 90.01u {vpin})
Ren en_src en 1k
Rc0 code0 vpin 10k
Rc1 code1 0 10k
Rc2 code2 0 10k
Rc3 code3 vpin 10k
Rc4 code4 vpin 10k
Rc5 code5 0 10k
Cclk clk_ro 0 2f
Xrail vbat vpin 0 vdd en code0 code1 code2 code3 code4 code5 clk_ro rail

.control
set num_threads=1
save v(vdd) v(clk_ro) v(xrail.x) v(xrail.xloop.half)
tran 10n 180u uic
wrdata clk.txt v(clk_ro)
meas tran vdd_before avg v(vdd) from=60u to=70u
meas tran vdd_at_wake find v(vdd) at=90u
meas tran x_minus_half_mv find v(xrail.x) at=89.9u
meas tran half_at_wake find v(xrail.xloop.half) at=89.9u
let x_minus_half_mv = 1000*(x_minus_half_mv - half_at_wake)
meas tran vdd_peak_v max v(vdd) from=90u to=180u
meas tran vdd_end avg v(vdd) from=165u to=180u
print vdd_before vdd_at_wake x_minus_half_mv vdd_peak_v vdd_end
rusage time
.endc
.end
