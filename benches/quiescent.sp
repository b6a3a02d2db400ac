* quiescent current with no load, settled
.include cells/rail.spice

* battery
Vbat vbat 0 pwl(0 0 0.2u {vdd})

.include benches/pins.inc
Xrail vbat vpin 0 vdd en code0 code1 code2 code3 code4 code5 clk_ro rail

.control
set num_threads=1
save v(clk_ro) i(vbat) i(vpin)
tran 10n 100u uic
wrdata supply.txt v(clk_ro) i(vbat) i(vpin)
rusage time
.endc
.end
