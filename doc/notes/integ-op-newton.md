# integ bench: operating point

The follower's operating point failed at some corners: gmin stepping and source stepping both
failed and the transient fallback stopped with C_c still charging, so offsets of 120 to 140 mV and
a negative supply current were printed. Removing any single device made Newton converge, so the
failure was marginal rather than a second solution. The start-up path was the usual trap: while
Newton iterates, the vdd-low detector's nA output passes through states that switch the start-up
on, and its 100 nA at m throws the high-gain loop far off.

The bench now holds the follower copy's start-up reference gate sb at 0 V, its idle level, gives
nodesets near the gm cell's standing point for n1, m, vctr and half, and sets noopiter so that the
run goes straight to gmin stepping. The operating point then converges at tt, slow_cold, fast_hot
and the two 1.5 V crossings. The deck stops with an error if the offset exceeds 80 mV or the
supply current is negative. The transient copy is off in its operating point and is switched on
for the dc sweep by dc sources, with its own sb held for that sweep only.

With the slope servo replaced by C_b and the boost, the follower's operating point failed again at
tt and slow_cold, and the transient fallback left the pre-bias timer high, so n1 was tied to vctr
and the offset read 170 mV. The follower's detector output su is now held at 0 V, its level with
vdd at 0.4 V, in place of the old drive diode, and the pre-bias timer, the brown-out kick and the
clamp of the follower get nodesets at their idle levels. A fresh operating point at 0.12 V of common
mode still fell back to a transient one at tt and read 4 mV of false offset, so the common-mode runs
are now dc sweeps from the corner's common mode, with a controlled source moving half with x. The
two copies held near lock were disabled at the operating point and broke it at slow_cold; their
battery now rises at 1 us, so they are unpowered and trivially solved there. Every operating point
and sweep now stops the run if the pre-bias timer of the copy it solves is found high.

With the kick hold, the replica boost and the minimum load, the follower's operating point failed
again at tt, slow_cold and ss_hot_1v5, and which corners failed changed with any small edit of the
deck. Even from the true solution on every node of rail_integ, Newton failed while the bench's own
diodes of the 50 nA lines started from 0 V, and gmin stepping then took a path that hung on the
whole deck. The bench now gives a guess for every node of the follower, the bias lines included,
one set for each battery voltage, and no longer sets noopiter, so Newton converges from the guesses
at once at all five corners.

The second copy, disabled at the battery, held floating nodes whose levels rest on leakage, and it
broke the same operating point. Its battery and that of its pass stage now rise at 1 us, so both are
unpowered there, and the dc sweeps run after a reset with the parameter sweep at 1, which switches
them on and gives them guesses of their own. A dc sweep that began at vdd 0 V failed at slow_cold
even so, because every sweep starts from a fresh operating point. One sweep of a ramp now takes vdd
from lock down to 50 mV, where held goes high for the boost's reading, and on to 0 V and back up
to 0.3 V for the brown-out detector. The brown-out short now goes to 20 mV, since the detector
trips near 50 mV and a short to 0.1 V no longer kicked the pre-bias.
