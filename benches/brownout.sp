* brown-out: V_DD pulled to 0 for 5 us at lock with en high, then the relock
.include cells/rail.spice

* battery
Vbat vbat 0 pwl(0 0 0.2u {vdd})

.include benches/pins.inc
Xrail vbat vpin 0 vdd en code0 code1 code2 code3 code4 code5 clk_ro rail

* short from 70 to 75 us
Vsh sh_src 0 pwl(0 0 70u 0 70.05u 1.2 75u 1.2 75.05u 0)
Rsh sh_src sh 1k
XMSH vdd sh 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=5.8p ad=5.8p ps=30u pd=30u

.control
set num_threads=1
save v(vdd) v(clk_ro)
tran 10n 180u uic
wrdata clk.txt v(clk_ro)
meas tran vdd_before avg v(vdd) from=60u to=70u
meas tran vdd_short max v(vdd) from=72u to=75u
meas tran vdd_peak_v max v(vdd) from=75u to=180u
meas tran vdd_end avg v(vdd) from=165u to=180u
print vdd_before vdd_short vdd_peak_v vdd_end
rusage time
.endc
.end
