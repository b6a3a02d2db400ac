# rail_integ: the vdd-low detector read 0.29 V as low at fast_hot

With the bias from rail_bias, the detector held su high with V_DD at 0.287 V at fast_hot, which is
above the lock there (0.27 to 0.29 V), so the boost would have acted at lock and the brown-out kick
would have fired on any small dip. With ideal 50 nA bias lines the same block read 0.287 V as high.
The pair compared a tail of one ibn unit (1u/4u) with a 5 nA sink made by a 0.5u/20u NMOS from the
1u/4u ibp diode, and set its split with a 0.5u/25u PMOS against a 4u/2u one. Threshold voltages differ
between those geometries by tens of millivolts and move differently over the corners, and weak
inversion turns every 40 mV at 70 C into a factor of e in current, so the ratio that sets the
threshold was not the drawn one.

Fix: every device of the detector is a 1u/4u unit. The sink is half the tail, from a PMOS copy of
ibn into an NMOS diode of four units, and the width ratio of the pair is a unit count. A slow ramp of
V_DD with rail_bias at each corner puts the threshold at 0.147/0.138 V (rising/falling) at tt,
0.134/0.123 V at slow_cold and 0.171/0.163 V at fast_hot.

A second failure followed from the same detector. In a 100 uA wake at slow_cold V_DD climbed to 0.19 V
on the boost, then sagged back to 0.16 V when the boost stopped, because the first stage alone moves
vctr more slowly than the load's rising current needs there. The sag crossed the detector, and its
falling edge kicked a brown-out pre-bias that reset the wake. The kick now has its own pair of three
units against one (su, 0.05/0.04 V at tt, 0.051/0.038 V at slow_cold, 0.064/0.055 V at fast_hot), so
only a V_DD that collapses restarts the pre-bias, and a sag merely turns the boost on again.
