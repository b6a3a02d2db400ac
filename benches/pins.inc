* supplies ramp over 200 ns; enable at 1 us, code 25
* The supplies are ideal: gear stopped with a time step too small at ring edges in about one
* whole-loop run in three while the battery came through 1 ohm and the pin supply through 10 ohm.
Vpin vpin 0 pwl(0 0 0.2u {vpin})
Ven en_src 0 pulse(0 {vpin} 1u 10n 10n 1 2)
Ren en_src en 1k
Rc0 code0 vpin 10k
Rc1 code1 0 10k
Rc2 code2 0 10k
Rc3 code3 vpin 10k
Rc4 code4 vpin 10k
Rc5 code5 0 10k
Cclk clk_ro 0 2f    ; wire estimate to the calibration logic
