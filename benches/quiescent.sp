* quiescent current with no load, settled
.include cells/rail.spice

* battery
Vbat vbat_src 0 {vdd}
Rbat vbat_src vbat 1

.include benches/rail_fixture.inc

.control
set num_threads=1
save vdd clk_ro i(vbat) i(vpin)
tran 10n 260u uic

* whole ring periods only
meas tran t_a when v(clk_ro)=0.6 rise=1 td=205u
meas tran t_b when v(clk_ro)=0.6 rise=51 td=205u
meas tran ibat avg i(vbat) from=$&t_a to=$&t_b
meas tran ipin avg i(vpin) from=$&t_a to=$&t_b
let ibat_ua = -1e6*ibat
let ipin_ua = -1e6*ipin
let iq_ua = ibat_ua + ipin_ua
print iq_ua ibat_ua ipin_ua
rusage time
.endc
.end
