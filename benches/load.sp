* load regulation: settled runs from enable at 0 and 100 uA
.include cells/rail.spice

* battery
Vbat vbat 0 pwl(0 0 0.2u {vdd})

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

* With the load the loop leaves the start gate with vctr short of its travel, and the last part
* settles more slowly, so this run lasts 150 us.
alterparam iload = 100e-6
reset
tran 10n 150u uic
wrdata clk_100.txt v(clk_ro)
meas tran vdd_100 avg v(vdd) from=135u to=150u
print tran1.vdd_0 vdd_100
rusage time
.endc
.end
