# Whole loop: the ring never starts, and the run stops at its first edge

Every whole-loop run with the rebuilt integrator stopped with "timestep too small" (named at vbat) at
29 to 41 us: fast_hot, slow_cold and tt alike, with trapezoidal integration, damped or not, and with
gear. Swapping in the first-cut rail_phase or rail_fcomp moved nothing.

## Cause

The ring never oscillated before that moment. V_DD rises from 0 with en already high, and below about
0.1 V the ring's gain is under one, so its DC point, with every stage near V_DD/2, is stable and takes
every node. As V_DD rises the point becomes unstable, but the simulator starts exactly on it and has no
noise to leave it, so the 39 stages stayed at V_DD/2 (0.11 to 0.14 V at V_DD = 0.26 V, slow_cold, saved
trace). With no clock, no charge leaves x, x stands at V_DD, the start-up drives V_DD on at its slope
limit and the first stage integrates the full error. V_DD passed 0.6 V at slow_cold before the ring
left the point, every stage then switched at once with the pass device carrying its limit current, and
the time step collapsed. Silicon would leave the point sooner through device noise, but not at a
defined V_DD, so the same overshoot can occur there.

## Fix (not built yet)

The ring's NAND must be held off, which keeps its stages in their alternating pattern, until V_DD has
passed a threshold near 0.15 to 0.2 V at every corner, and then released, so that one clean edge starts
the ring at a defined supply. The detector needs a threshold below the lowest lock (0.27 V at
fast_hot) and a static current of a few nA at lock, since it sits in the quiescent budget. Until it is
built, every loop row stands in signoff/pending.
