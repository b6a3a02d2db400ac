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

## Fix

The ring's NAND is now held off, which keeps its stages in their alternating pattern, until V_DD has
passed a threshold, and then released, so that one clean edge starts the ring at a known supply. A
wide lv NMOS with its gate on vdd sinks the current of a stack of three long lv PMOS from vpin, and a
NOR with enb gives the NAND's input. A DC sweep of the gate alone puts the threshold at 0.23 V at tt,
0.33 V at slow_cold and 0.13 V at fast_hot, 0.1 to 0.16 V below the lock of each corner, with 64, 43
and 83 nA from vpin. A first stack of 10 um devices drew 0.13 to 0.25 uA.

In a whole-loop wake at tt (with the 10 um stack) the ring started at V_DD of about 0.27 V, 31 us
after enable, V_DD peaked at 0.424 V and came down to 0.392 V with x at half by 42.5 us. The run then
stopped again with a time step too small at 43.1 us, and a slow_cold wake at 100 uA stopped at 80.2 us.
The integrator's slope servo limit-cycles near lock (integ-slope-servo.md), which is the next cause to
remove. The loop rows stay in signoff/pending until a run reaches lock.
