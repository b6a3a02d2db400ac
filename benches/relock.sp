* relock from V_DD at the clamp
.include cells/rail.spice

* battery
Vbat vbat 0 pwl(0 0 0.2u {vdd})

.include benches/pins.inc
Xrail vbat vpin 0 vdd en code0 code1 code2 code3 code4 code5 clk_ro rail
.ic v(vdd)=1.0

.control
set num_threads=1
save v(vdd) v(clk_ro)
tran 10n 120u uic
wrdata clk.txt v(clk_ro)
meas tran vdd_peak_v max v(vdd) from=1u to=120u
meas tran vdd_end avg v(vdd) from=105u to=120u
print vdd_peak_v vdd_end
rusage time
.endc
.end
