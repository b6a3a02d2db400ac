# rail_ring shifter stall at high V_DD

The first shifter was a Wilson current mirror: the tap pulls the sense node of a PMOS mirror, whose
output device charges the shifted node, and the complementary tap discharges it directly. It followed
the ring at every V_DD at tt and fast_hot, but at slow_cold (ss, 0 C, vpin 1.08 V) clk_ro stopped at
V_DD = 0.95 V while the ring ran near 120 MHz.

## Cause

At high V_DD the input NMOS pulls the sense node to ground, and the diode and the output device of
the mirror then share vpin between them. The mirror node settles near vpin/2, where both carry the same
current, and the shifted node can only rise to that level before the current decays. With vpin at
1.08 V and the ss thresholds near 0.45 V, the shifted node reached 0.6 to 0.68 V within the 4 ns half
period, short of the threshold of an inverter supplied from vpin. clk_ro then held one level, and the
loop would read a stopped ring and drive V_DD to the clamp.

## Fix

The first output inverter is supplied from the mirror node instead of vpin. Its PMOS turns off when the
shifted node comes within a threshold of the mirror node, so it switches on the level that the shifted
node does reach, at every V_DD. At rest the mirror node sits within about 0.2 V of vpin, so the static
levels are kept. With this change clk_ro follows the ring at V_DD = 0.95 V at slow_cold (111 MHz).

Supplied from the mirror node alone, the inverter stalled the shifter at V_DD = 0.25 V at tt instead.
Its crossover current is drawn through the diode, and the mirror returns it to the sense node, where at
low V_DD it outweighed the subthreshold current of the input NMOS and turned the output device off
before the shifted node had risen. An NMOS in the inverter's pull-down, driven by the tap and a
seventh of the input NMOS's width, now limits that current in step with V_DD.

The same stall came back at V_DD = 1.1 V at slow_cold, where vdd is above vpin and the ring runs near
175 MHz: with 1 um mirror devices the shifted node reached only 0.53 V in the 2.9 ns half period. The
three mirror PMOS are now 3 um wide, and the inverter's NMOS and its foot 0.5 um, which brings the
shifted node to 0.66 V and switches clk_ro on every edge.
