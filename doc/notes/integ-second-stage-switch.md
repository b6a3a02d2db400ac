# rail_integ: the second stage lost half its source at high vctr

The second stage's source is two halves, one of which is held off for the first microseconds after
enable. Its switch was an hv NMOS driven from the battery. With a 1.5 V battery and vctr near 1 V,
which a 100 uA load needs at slow_cold, the switch had less than its threshold of gate drive and cut
the half off, so the second stage could source only 100 nA. The first stage and the boost then
pulled n1 to 0.2 V, XM9 turned off, the loop around C_b was open and V_DD jumped from 0.08 to 0.45 V
in 3 us. The switch is now an hv PMOS from the battery side.

When the half came back at the end of the pre-bias, vctr stepped up by about 0.15 V in under 2 us and
V_DD shot from 20 mV to 0.31 V with no load at tt. XM9 must then carry twice the current, so n1 must
rise by about 70 mV, and C_b (2.6 pF to vdd) holds n1 back, so vctr rises until its coupling through
C_c has moved n1. The half now returns about 5 us after enable, from an RC on the enable line, while
the pre-bias still ties n1 to vctr, which it does for about 9 us.

The boost first drew 100 nA from n1 alone. Together with the first stage's 40 nA this left XM9 with
60 of its 200 nA, n1 fell by about 150 mV, and when V_DD began to rise C_b had to lift n1 back before
the second stage could slow vctr. V_DD overshot to 0.59 V at tt with no load. The boost now draws
60 nA from n1 and sources the same into vctr, so the second stage carries none of it.
