* load regulation: settled runs from enable at 0 and 100 uA
.include cells/rail.spice

* battery
Vbat vbat_src 0 pwl(0 0 0.2u {vdd})
Rbat vbat_src vbat 1
Cbat vbat 0 1n    ; board decoupling at the battery pin

.param iload = 0
.include benches/pins.inc
.include benches/load_sink.inc
Xrail vbat vpin 0 vdd en code0 code1 code2 code3 code4 code5 clk_ro rail

.control
set num_threads=1
save v(vdd) v(clk_ro)
tran 10n 100u uic
wrdata clk_0.txt v(clk_ro)
meas tran vdd_0 avg v(vdd) from=85u to=100u
rusage time

alterparam iload = 100e-6
reset
tran 10n 100u uic
wrdata clk_100.txt v(clk_ro)
meas tran vdd_100 avg v(vdd) from=85u to=100u
print tran1.vdd_0 vdd_100
rusage time
.endc
.end
