# rail_integ: the two-sided slope servo

The start-up pulls a drive current from m and sources the same into vctr, and a brake current of the
slope capacitor flows the other way, limited by a copy of the drive. The drive comes from the main pair:
nine half units less a 17/16 copy of nine x units form a net current at q, which is zero until x stands
about 7 mV above half (3 to 10 mV over the corners) and reaches about 100 nA at full drive. Four ways of
building it failed on the way.

A sense diode that carries only the capacitor's current answers in about n U_T over the slope, 2.3 us at
15 mV/us. In a loop model with the pass stage's 0.4 us lag at light load, a 1 us lag already swung the
slope between 2 and 33 mV/us. The sense diode now also carries a pedestal of a fifth of dp, so the
brake at zero slope takes about a third of the gross drive, and that shortens the lag to about 1.5 us. A
pedestal of three quarters of the drive gave 0.6 us, but then the gross legs were four times the net and
every per cent of mismatch between the m and vctr legs became 4 % of the drive.

Series devices in weak inversion limit softly. A limiter sized for 2.5 times the brake took 30 % of the
brake at its operating point. The limit now sits on the sensed current itself (XMSL between the capacitor
node and the sense diode, on a gate two diodes high), so every brake leg is a plain copy of a limited
current.

At fast_hot the output mirrors with drains near the battery carried 10 to 30 % more than their diodes,
and the m leg's drive fell to 18 nA while the vctr leg's stayed at 130 nA. The NMOS legs now sit under
cascodes from a fixed two-diode bias and the PMOS legs are 4 um long; the m and vctr legs match within
3 % at the three corners. Cascode gates on a drive-proportional node slewed for 5 us after the pre-bias.

When the pre-bias ended, the legs into m and vctr did not start together: each leg starts from a diode
node that slews from off at nA currents, and the two paths have different nodes. A common-mode step of
100 nA moves vctr, m and n1 together by about 100 mV through the second stage's 1/g_m, and one start
turned the pass device fully on. The drive and brake now run inside the block during the pre-bias and
only their four output legs are switched, by one PMOS and one NMOS switch on the sharp pre-bias signal.
A pre-bias inverter driven by the slow timer node itself switched the NMOS legs 0.3 us before the PMOS
legs; a weak feedback PMOS now snaps it.

The sense capacitor must start near the diode's level, or the brake is dead for tens of microseconds
after the pre-bias. A precharge larger than the limit pumped the capacitor node up and held the brake at
its limit for about 10 us. The precharge now bypasses the limiter into the sense diode during the pre-bias.
