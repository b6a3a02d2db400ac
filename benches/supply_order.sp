* supply order: vpin lost at lock, then a battery that rises before vpin
* en is held high in the first run and follows vpin in the second, the worst case for each order
.include cells/rail.spice

* first run: vpin falls from 60 to 62 us; second run: battery up over 20 us, vpin only from 60 us
.param order = 0
Vbat vbat 0 pwl(0 0 {order ? 20u : 0.2u} {vdd})
Vpin vpin 0 pwl(0 0 0.2u {order ? 0 : vpin} 60u {order ? 0 : vpin} 62u {order ? vpin : 0})
* en: held high from 1 us in the first run; in the second it follows vpin, since no pin-domain
* driver can hold it high while vpin is still at 0
Ven en_held 0 pwl(0 0 1u 0 1.01u {vpin})
Ben en_src 0 v = {1 - order}*v(en_held) + {order}*v(vpin)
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
save v(vdd)
tran 10n 120u uic
meas tran vdd_before avg v(vdd) from=50u to=60u
meas tran vdd_peak_lost_v max v(vdd) from=60u to=120u
rusage time

alterparam order = 1
reset
tran 10n 120u uic
meas tran vdd_peak_first_v max v(vdd) from=0 to=120u
print tran1.vdd_before tran1.vdd_peak_lost_v vdd_peak_first_v
rusage time
.endc
.end
