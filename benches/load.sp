* load regulation: settled runs from enable at 0 and 100 uA
.include cells/rail.spice

* battery
Vbat vbat_src 0 {vdd}
Rbat vbat_src vbat 1

.param iload=0
.include benches/rail_fixture.inc
.include benches/load_sink.inc

.control
set num_threads=1
save vdd clk_ro

tran 10n 250u uic
meas tran t_a when v(clk_ro)=0.6 rise=1 td=195u
meas tran t_b when v(clk_ro)=0.6 rise=51 td=195u
meas tran vdd_avg avg v(vdd) from=195u to=245u
let f_ro = 50/(t_b - t_a)

rusage time
alterparam iload = 100e-6
reset
tran 10n 250u uic
meas tran t_a when v(clk_ro)=0.6 rise=1 td=195u
meas tran t_b when v(clk_ro)=0.6 rise=51 td=195u
meas tran vdd_avg avg v(vdd) from=195u to=245u
let f_ro = 50/(t_b - t_a)

let f_shift_pct = abs(100*(tran2.f_ro/tran1.f_ro - 1))
let f_0_mhz = tran1.f_ro/1e6
let f_100_mhz = tran2.f_ro/1e6
let vdd_0 = tran1.vdd_avg
let vdd_100 = tran2.vdd_avg
print f_shift_pct f_0_mhz f_100_mhz vdd_0 vdd_100
rusage time
.endc
.end
