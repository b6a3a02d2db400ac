# rail_integ: boost gated by the ring's start gate

With the boost gated by its own vdd detector (0.13 to 0.17 V), a 100 uA wake was still climbing at the
end of a 100 us run: V_DD reached 0.391 V at tt and 0.24 V at slow_cold. The boost had moved vctr at
10 mV/us only until V_DD passed the detector, which at 100 uA is about a third of vctr's travel. Above
it the first stage, at about 25 nA for an error near 0.1 V, had to charge C_b and also move vctr along
with the load, whose current grows by about 140 uA/V with V_DD (its drain-induced barrier lowering),
and V_DD rose at only 4 to 6 mV/us. A higher detector threshold helps the slow corners but puts the
boost on at lock at fast_hot, where the loop locks near 0.28 V.

Fix: the boost runs while the ring's start gate holds the ring off. That gate is an lv NMOS on V_DD
against a weak PMOS stack, so its threshold tracks the ring's own devices: 0.13 V at fast_hot, 0.23 V at
tt and 0.33 V at slow_cold, 0.14 to 0.16 V under lock at each corner. rail_ring brings the gate's node
out as held (at the vpin level), and rail_integ switches the boost's sink with it directly and its source
through a 10 nA inverter. The integrator's own vdd detector now serves only the brown-out kick.
