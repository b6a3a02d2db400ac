# rail_integ: pre-bias against the bias start-up

A whole-loop wake at tt stopped with a time step too small at vbat about 1.2 us after en_bat rose.
rail_bias's start-up kick drives its gate lines far past their final level, so ibn_pass fell from
1.72 to 0.65 V and the second stage's source carried many times its 200 nA. During the pre-bias the
second stage reached its own gate only through R_c, could not act as a diode, and vctr rose to 1.74 V
with the pass device fully on. The block bench feeds ibn_pass from an ideal mirror and never saw it.

A switch from n1 to vctr now makes the second stage a diode during the pre-bias. That alone still let
V_DD rise to 0.15 V at tt and to 0.35 V at fast_hot. While the bias lines recover from the kick, vctr
falls at up to 2 V/us, the replica carries the charging current of vctr's own capacitance on top of
its source current, and the gm cell, which carries 2.5 times the replica's current at the same gate
voltage, runs ahead of its matched source by up to a microampere. Half of the second stage's source is
now off during the pre-bias. The replica, and with it the gm cell, then sits at half of the matched
current, and the margin follows the overdrive of ibn_pass because it is a copy of the same line. When
the pre-bias ends, vctr rises to the standing point from below. A sink from ibp instead of the switched
half did not hold at fast_hot, because ibp recovers from the kick well before ibn_pass.

The NMOS switches of the pre-bias were driven by the timer node itself. Near the end of the pulse the
timer sits close to the inverter's threshold, about 0.7 V at 1.8 V, so the switches had opened before
the pulse ended and n1 drifted 140 mV from vctr. They are now driven by a sharp copy of the pulse.

Two power-up effects changed the pulse when en rose soon after the battery. The timer reached vbat only
through its 7.2 Meg resistor, so a wake 1 us after the battery had almost no pre-bias; a PMOS now holds
the timer at vbat while en_bat is low. The brown-out kick node started at 0 V with the battery and held
the timer high for 10 us more; it is now also held at vbat while en_bat is low.

At slow_cold rail_bias releases its kick about 4.3 us after en_bat, and the pre-bias ends about 3 us
later, so the bias is up, but its last per cent settles after the pulse. The margin keeps the approach
from below in that case too.
