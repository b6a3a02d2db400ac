# rail_integ: the slope servo cannot be both fast enough and stable

The two-sided slope servo never held V_DD to its 15 mV/us target in a whole-loop wake. At tt with no
load V_DD rose from 0.05 to 0.24 V in 4 us, stalled for 8 us while the ring started, then ran from
0.24 to 0.42 V at 40 to 50 mV/us and passed lock before the first clk_ro edge reached X. The brake
then pulled vctr 0.1 V under the load's point, V_DD sagged at 3 to 4 mV/us and the drive came back,
so the wake became a slow limit cycle.

The cause is a fixed ratio. A servo whose drive I_d moves vctr through C_c, and whose brake is k C_s
times the slope of V_DD, has a time constant C_L C_c / (G k C_s), where G is the pass stage's 360 uS.
With the slope target s = I_d / (k C_s), the time to move vctr to the point of a load I_L is
I_L / (s C_L) times that time constant, 67 times at 100 uA and 15 mV/us. A 100 uA wake inside 30 us
therefore needs a servo time constant near 0.2 us, while the sense diode lags by about 1.5 us and
the pass mirror by about 0.5 us at light load. No choice of the servo's currents meets both, and a
pedestal in the sense diode that shortens its lag turns the net drive into a small difference of
large legs.

Fix: the slope sense becomes the compensation itself. A 2.6 pF capacitor C_b from vdd to n1 closes
a fast loop around the pass stage (near 200 kHz, 57 degrees with the pass mirror's pole at light
load), so every current into n1 sets the slope of V_DD instead of the speed of vctr, and the error
integrates onto C_b. The outer loop through the ring becomes first order. The first stage is a
degenerated pair of about 0.25 uS whose tail of 40 nA limits the slope to 15 mV/us, and a 100 nA
boost acts only while V_DD is below about 0.2 V, where the ring is dead. The drive, brake, sense
diode, limiter, cascode bias and their switches are gone. R_c, now 1 Meg, only moves the right
half-plane zero of C_c away. A behavioural model of this loop with the X pole, one ring period of
lag, the pass mirror's pole and a 3 us detector lag settled within 2 % in 34 to 73 us at the three
corners at 0 and 100 uA, with less than 2 % of overshoot; the estimate sets targets and is not a
figure of the design.
