# Wake: the frequency tail after a slope-limited start-up

The wake plan settles V_DD within 2 % in about 40 to 75 us, but the lock, line and load benches need
f_RO within about 1 % of its final value inside a run of under 100 us. Near lock the ring moves by
k_v V_DD, about 9 % of frequency for 1 % of V_DD at tt, so V_DD must settle to about 0.1 %.

## Cause

The behavioural wake estimate of the architecture (run with the pass stage's N g_mt of about 200 uS,
g_m1 R_c of 0.04 and the zero at 10 kHz) shows f_RO still 6 to 13 % high at 95 us after enable at the
three corners. The start-up stops with V_DD rising at its 10 mV/us limit, so the integrator holds
C_L times that slope, about 1 uA, above the load. The proportional path gives only about 22 uS from
V_DD to pass current, so V_DD overshoots by 15 to 30 mV (f_RO up to twice its target). The pass
device cannot sink current, so at 0 uA the overshoot decays only through the domain's own 0.3 uA
while the weak first stage unwinds the integral. Stronger large-signal current in the first stage
(sinh law down to 10 mV) and a lower slope limit each moved the 95 us error by less than 4 %.

## Fix

The start-up becomes a two-sided slope servo. It pulls current from the C_c side of R_c in
proportion to how far x stands above half, from zero at about V_DD/48 to its full value at about
V_DD/12 above (full while V_DD is below 0.2 V). A copy of the current through the slope capacitor on
vdd pushes into the same node, so the net current brakes as well as drives, and V_DD rises at a
slope that falls to zero as the ring nears its target. The braking path is gated with the drive, so
neither acts at lock. In the same estimate this settles f_RO to within 0.3 to 1.8 % at 95 us, with
a peak V_DD of 0 to 3 % over its final value, at every corner and at 0 and 100 uA.
