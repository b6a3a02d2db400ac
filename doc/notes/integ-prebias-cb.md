# rail_integ: the enable pre-bias cannot charge C_b

With C_b from vdd to n1, the pre-bias node (n1, m and vctr tied together) carries 2.6 pF to V_DD,
which sits near 0 V at a wake. During the pulse only half of the second stage's source, 100 nA,
pulls that node up, so it rises at about 38 mV/us and needs 17 to 21 us to reach the standing point,
while the pulse lasts 5.4 to 10.7 us. In the integ bench vctr ends the enable pre-bias at 0.11 to
0.29 V against a standing point of 0.65 to 0.82 V, a prebias_error_mv of -532 at slow_cold, -540 at
fast_hot, -543 at tt, -569 at ff_cold_1v5 and -533 at ss_hot_1v5. When the pulse ends, n1 is still
far below its rest, and the second stage drives vctr up at its full current until n1 catches up
through R_c, so the pass stage does not start from the standing point as the pre-bias intends.

A brown-out pre-bias starts with n1 near its rest and settles at the replica's half-current level,
95 to 114 mV below the standing point. The block is not changed here. A fix needs the pulse to cover
C_b V_stand over the pull-up current, about 20 us, or a stronger pull-up on the pre-bias node for
the length of the pulse.
