* load step from 0 to 100 uA in 1 us at lock
.include cells/rail.spice

* battery
Vbat vbat 0 pwl(0 0 0.2u {vdd})

.include benches/pins.inc
Xrail vbat vpin 0 vdd en code0 code1 code2 code3 code4 code5 clk_ro rail

* sink mirror fed by a stepped reference
Vsink sink_sup 0 1.2
Iref sink_sup sink_ref pwl(0 0 80u 0 81u 10u)
XMR sink_ref sink_ref 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=2.9p ad=2.9p ps=21u pd=21u
XMS vdd sink_ref 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 m=10 as=2.9p ad=2.9p ps=21u pd=21u

.control
set num_threads=1
save v(vdd) v(clk_ro)
tran 10n 180u uic
wrdata clk.txt v(clk_ro)
meas tran vdd_before avg v(vdd) from=70u to=80u
meas tran vdd_min_v min v(vdd) from=80u to=180u
meas tran vdd_peak_v max v(vdd) from=80u to=180u
meas tran vdd_end avg v(vdd) from=165u to=180u
print vdd_before vdd_min_v vdd_peak_v vdd_end
rusage time
.endc
.end
