* line regulation: settled runs from enable with the battery at 1.5 and at 3.3 V
.include cells/rail.spice

* battery
.param vbattery = 1.5
Vbat vbat 0 pwl(0 0 0.2u {vbattery})

.include benches/pins.inc
Xrail vbat vpin 0 vdd en code0 code1 code2 code3 code4 code5 clk_ro rail

.control
set num_threads=1
save v(vdd) v(clk_ro)
tran 10n 100u uic
wrdata clk_low.txt v(clk_ro)
meas tran vdd_low avg v(vdd) from=85u to=100u
rusage time

alterparam vbattery = 3.3
reset
tran 10n 100u uic
wrdata clk_high.txt v(clk_ro)
meas tran vdd_high avg v(vdd) from=85u to=100u
print tran1.vdd_low vdd_high
rusage time
.endc
.end
