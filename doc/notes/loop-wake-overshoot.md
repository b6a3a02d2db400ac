# Whole-loop wake: start-up runs away and the ring races

The slew boost, its detectors and the ready latch described here were removed when the integrator was rebuilt around a pre-bias and a slope-servo start-up (design review R12).

The first whole-loop runs at tt (loop bench from enable, code 25) never reached lock. In every run
V_DD rose far past the lock voltage of about 0.39 V, and the ring then ran at tens to hundreds of MHz.
ngspice then needs several thousand time points per microsecond, at about 10 ms of CPU each, so a
run of 15 to 60 us of simulated time did not finish within 10 to 25 minutes.

Three causes were found, in order of their appearance after enable.

1. The input pair's n-well was tied to its tail. Its well and gate capacitance, about 1 to 2 pF, had to
   charge from the 50 nA tail, and the mirror diodes of the first stage, about 3 pF at 25 nA, took tens
   of microseconds more. Until then both pair currents sat near zero. The wells were moved to vbat,
   which removes the first of the two delays.

2. A starved first stage makes both slow-boost detectors read a large error at once. The boost-up leg,
   which also feeds vctr directly, then pushed vctr to 0.8 to 1 V while the integrator could not yet
   pull it back, a pass current of tens of microamperes into 100 pF. vctr is now held low for 5 us
   after en_bat rises (an rhigh and cap_cmim delay) and, through a latch, until both detectors have
   gone idle once. The fast pre-charge legs of the start-up, which overshot in the block bench, were
   removed and the start-up ramp current raised from 100 to 300 nA.

3. With the hold in place, V_DD stays at 0 until about 13 us after enable, as it should. After the
   release the boost-up leg and the start-up ramp still drive vctr up at about 0.1 V/us, and the pass
   current ramps into C_L. The boost detectors take about 2 us to see that the ring has reached
   1 MHz, and by then V_DD rises at about 0.4 V/us, so it overshoots towards the clamp. This is the
   open cause. A bang-bang boost acting on vctr, whose effect is integrated twice (by C_c and by
   C_L), cannot stop in time with a 2 us detector.

The fix that the plan already names is still to be built: the start-up as a pass-current limit that
ramps at no more than about 3 uA/us with the loop in control (design review R1), with the boost-up
leg feeding only the compensation node so that the proportional path damps it. Until then the loop
rows stand unmet in signoff/pending.
