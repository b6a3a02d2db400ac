# rail_integ: slew boost limit cycle

The slew boost, its detectors and the ready latch described here were removed when the integrator was rebuilt around a pre-bias and a slope-servo start-up (design review R12).

The boost detectors compare a copy of each pair current with a reference current. With 1 nA references
their nodes needed about 10 us to switch, so the boost kept driving vctr at 90 mV/us well past the
80 mV band, the other detector then fired, and the follower bench settled into a slow relaxation
oscillation of vctr between about 0.5 and 0.95 V.

The references are now 5 nA and the copies half the pair current, which switches the detectors in
about 2 us; the follower now settles without overshooting into the opposite band. The boost-up leg
also feeds vctr directly, since the class-A second stage can only source its 150 nA standing current.
