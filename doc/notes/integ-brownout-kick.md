# rail_integ: brown-out kick

The brown-out pre-bias is started by a falling edge of sub coupled into the gate of the PMOS that
recharges the timer node. su rises at the 2 nA of its pull-up, so sub fell over 5 to 10 us and the
0.5 us kick lifted the timer by a few tens of millivolts only; at fast_hot, ss 70 C and 1.5 V no
pre-bias followed a brown-out. The inverter on su now has a strong NMOS and a weak PMOS, so it
switches at about 0.5 V, a 10 nA source gated by sub pulls su up once sub starts to fall, and the
kick lasts 10 us (1 pF, 10 Meg). The pre-bias now follows a drop of vdd from 1.0 to 0.1 V at every
corner run, ending 26 to 33 us after the drop with vctr within 17 mV of the standing point.

A first regenerative pull-up without the 10 nA limit held su high for 14 us after vdd had risen
again at fast_hot, because at 3.3 V it sourced about 1 uA against the detector's output device.
