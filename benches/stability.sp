* whole-loop gain by series injection at x
.include cells/rail.spice

* battery
Vbat vbat 0 pwl(0 0 0.2u {vdd})

.include benches/pins.inc
.include benches/load_sink.inc
Xrail vbat vpin 0 vdd en code0 code1 code2 code3 code4 code5 clk_ro x_comp x_integ rail_open

* five tones of 1 mV at the harmonics of 10.417 kHz, one period of which is the fit window
* At 100 uA the crossover falls to about 15 kHz, under the lowest tone of a 64 us window.
Vt1 t1 x_comp sin(0 1m 10.41667k)
Vt2 t2 t1 sin(0 1m 20.83333k)
Vt3 t3 t2 sin(0 1m 31.25k)
Vt4 t4 t3 sin(0 1m 41.66667k)
Vt5 x_integ t4 sin(0 1m 52.08333k)
.control
set num_threads=1
save v(clk_ro) v(x_comp) v(x_integ) v(xrail.half)
tran 10n 160u uic
wrdata tones.txt v(clk_ro) v(x_comp) v(x_integ) v(xrail.half)
rusage time
.endc
.end
