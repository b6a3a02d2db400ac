* line regulation: battery at 1.5 V, then ramped to 3.3 V
.include cells/rail.spice

* battery
Vbat vbat_src 0 pwl(0 1.5 160u 1.5 180u 3.3)
Rbat vbat_src vbat 1

.include benches/rail_fixture.inc

.control
set num_threads=1
save vdd clk_ro
tran 10n 280u uic

meas tran t_low_a when v(clk_ro)=0.6 rise=1 td=105u
meas tran t_low_b when v(clk_ro)=0.6 rise=51 td=105u
meas tran t_high_a when v(clk_ro)=0.6 rise=1 td=225u
meas tran t_high_b when v(clk_ro)=0.6 rise=51 td=225u
let f_low = 50/(t_low_b - t_low_a)
let f_high = 50/(t_high_b - t_high_a)
let f_line_pct_per_v = abs(100*(f_high - f_low)/f_low/1.8)
meas tran vdd_low avg v(vdd) from=105u to=155u
meas tran vdd_high avg v(vdd) from=225u to=275u
let f_low_mhz = f_low/1e6
let f_high_mhz = f_high/1e6
print f_line_pct_per_v f_low_mhz f_high_mhz vdd_low vdd_high
rusage time
.endc
.end
