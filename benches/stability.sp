* whole-loop gain by series injection at x
.include cells/rail.spice

* battery
Vbat vbat 0 pwl(0 0 0.2u {vdd})

.include benches/pins.inc
.include benches/load_sink.inc
Xrail vbat vpin 0 vdd en code0 code1 code2 code3 code4 code5 clk_ro x_comp x_integ rail_open

* five tones of 3 mV at the harmonics of 10.417 kHz, one period of which is the fit window
* The window is the last 96 us of the run. With 100 uA the wake settles late (80 us at slow_cold), and
* its tail decays with the loop's own time constant of about 12 us, so that run lasts 240 us and its
* window opens at 144 us; with no load the loop has settled by 45 us and 160 us suffice.
Vt1 t1 x_comp sin(0 3m 10.41667k)
Vt2 t2 t1 sin(0 3m 20.83333k)
Vt3 t3 t2 sin(0 3m 31.25k)
Vt4 t4 t3 sin(0 3m 41.66667k)
Vt5 x_integ t4 sin(0 3m 52.08333k)
.param tstop = {iload > 1e-5 ? 240u : 160u}
.tran 10n {tstop} uic
.control
set num_threads=1
save v(clk_ro) v(x_comp) v(x_integ) v(xrail.half)
run
wrdata tones.txt v(clk_ro) v(x_comp) v(x_integ) v(xrail.half)
rusage time
.endc
.end
