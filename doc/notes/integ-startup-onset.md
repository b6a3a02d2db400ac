# rail_integ: start-up onset and pre-bias

Three things went wrong at the end of the pre-bias pulse.

The slope sense capacitor starts at 0 V after enable and its 10 nA pedestal needs about 25 us to
charge it to the diode's level, so the throttle was missing for the first part of the wake. A
tb-gated 50 nA source now charges it during the pre-bias.

The start-up first drew more than the second stage's 200 nA, which pulled n1 down by several
hundred millivolts and made vctr jump by as much when the start-up stopped. The matched source into
vctr, described in the note on the second stage's finite g_m, removed the dependence on the
second stage's current.

The PMOS switch that shorts C_c during the pre-bias cannot conduct while vctr and m are near 0 V,
which is where the off state and the clamp leave them, so a brown-out pre-bias left C_c charged.
An NMOS driven by the timer node t now conducts in parallel while the nodes are low.

The sink at m still starts about 1 us before the source into vctr, because the PMOS mirror's gate
has to fall from the battery. vctr dips by about 80 mV for that microsecond at the onset.
