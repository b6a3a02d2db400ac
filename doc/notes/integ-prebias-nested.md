# rail_integ: pre-bias and boost with C_b on n1

Putting C_b (2.6 pF) on n1 broke three parts of the start that had worked without it.

The pre-bias replica charged vctr and C_b from the second stage's 200 nA, about 70 mV/us, so at tt the
pre-bias ended with vctr 0.1 V short of the standing point and n1 still rising. Four more replica units
with their sources (a diode of four XM9 cells on 125k, 700 nA) now join the diode for the second part of
the pre-bias, and vctr settles within about 3 us. Their switches sit at the foot of the diode and on the
PMOS side, because an NMOS switch on the vctr side lost its gate drive at vctr 0.9 V with a 1.5 V
battery and left the extra source to drive vctr to 1.4 V at slow_cold.

rail_bias's start-up kick pulls ibn_pass down by up to 2 V at fast_hot for a fraction of a microsecond
and by about 70 mV for about 1 us at slow_cold, about 3.5 us after enable. No replica holds vctr against
that: with the source at half density vctr reached 1.9 V, with the extra units 2.8 V, and the pass device
turned on as its own source recovered. vctr is now held at 0 by a timer for the first 5.5 us after
enable, and the replica takes over from there. During the pre-bias the replica's sources run at 7/8 of
the gm cell's density. With both at full density the gm cell, whose drain sits near the battery, ran a
few per cent ahead at fast_hot, and V_DD rose to 0.3 V before the loop started. The last eighth returns
when the pre-bias ends and moves n1 by about 14 mV.

The boost first sank its current from n1 and sourced the same into vctr. The current then flowed through
R_c and the second stage's 1/g_m as well as C_c, so vctr stepped by about 100 mV each time the boost came
on, V_DD jumped past the detector, the boost went off, and the start became a relay oscillation between
0.13 and 0.19 V. The boost now sinks from m, so its current crosses C_c alone, as the old start-up's did.

With no load the pass device carries only the domain's 0.5 uA, so the pass mirror's diode sits near 5 nA
and its pole near 2 us, while the loop through C_b crosses near 250 kHz. An hv NMOS on ibp now draws 1 uA
from vdd whenever the regulator is enabled, which keeps the diode at 10 nA or more.
