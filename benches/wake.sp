* wake from enable with the code retained
.include cells/rail.spice

* battery
Vbat vbat 0 pwl(0 0 0.2u {vdd})

.include benches/pins.inc
.include benches/load_sink.inc
Xrail vbat vpin 0 vdd en code0 code1 code2 code3 code4 code5 clk_ro rail

.control
set num_threads=1
save v(vdd) v(en)
tran 10n 100u uic

meas tran vdd_final avg v(vdd) from=90u to=100u
meas tran t_en when v(en)=0.6 rise=1
meas tran vdd_peak_v max v(vdd)

* last time outside the 2 % band, or the end of the run if it never settles
let outside = abs(v(vdd) - vdd_final) gt 0.02*vdd_final
let t_last_out = vecmax(time*outside)
let t_settle_us = (t_last_out - t_en)*1e6
let overshoot_pct = 100*(vdd_peak_v/vdd_final - 1)
print t_settle_us vdd_final vdd_peak_v overshoot_pct
rusage time
.endc
.end
