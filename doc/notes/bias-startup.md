# rail_bias start-up at a low battery

The reference is a weak-inversion beta multiplier in hv devices (XMN2 eight times XMN1, 1.9 MOhm of rhigh, 25 nA a branch). Its start-up holds the node kick at vbat while en_bat is low and, through a capacitor, while the battery ramps. While kick is high, XMS3 pulls pgate towards ngate until a copy of the reference pulls kick down.

In the first version the copy that pulled kick down was gated by ngate. On the 1 ms battery ramp at slow_cold, en_bat came up near 0.7 V, the injector raised ngate to about 0.46 V, and the ngate copy then balanced the small charge that the capacitor coupled into kick. Kick settled near 1.06 V, the injector stayed weak, and the reference crawled up from picoamperes: half its current was reached only at vbat 1.49 V, 993 us into the ramp, just before the end of the ramp.

The copy now watches ncas, the cascode bias of a narrow 40 um long diode. In the starved state ncas stays well below the mirror gates, while at the operating point it sits about 0.15 V above them, so kick is released only once the reference is really up. The reference now reaches half its current at vbat 1.15 V at tt, 1.33 V at slow_cold and 0.89 V at fast_hot, and it is within 5 % of its final value before the ramp ends at all three corners.
