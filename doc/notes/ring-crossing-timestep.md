# Ring bench stops at a clk_ro edge at the cold fast and hot slow crossings

The ring bench at ff, 0 C, 1.5 V (ff_cold_1v5) and at ss, 70 C, 1.5 V (ss_hot_1v5) stopped one of its
transient runs with "timestep too small" at node vdd, in the search for 13 rising edges at
V_DD = 0.25 V. At ff_cold_1v5 the run stopped at 74.72 us, with the ring's edges about 10.2 us apart
from 3.11 us, so just before the eighth rising edge of clk_ro. At ss_hot_1v5 it stopped at 109.3 us,
half a 60.4 us period after the second rising edge, so at a falling edge. The bench's next attempt,
with the same window to within 0.1 %, ran through, and every figure was printed. signoff voids a run
with any ngspice error, so the ring bench has no verdict at either corner.

The edge is where gear has stopped before, in the level shifter (doc/notes/sim-integration-method.md),
and vdd is the stiff node behind it: 100 ohm into four MIM capacitors of about 25 pF each. The three
specification corners ran the same deck through, since the 0.25 V point there either ends sooner or
gives no clock. The cause inside the shifter is not established, and the bench and rail_ring are
unchanged; the case stands open.

Figures of the voided runs from `signoff sim benches/targets.toml ring --corner C -j 1`, on
2026-12-23 on commit 5c13660 with the crossing corners added; `make crossings` stopped at the same
times:

| corner | V_DD at 1 MHz | k_v | f_RO at 0.25 V | swing at 0.25 to 1.1 V |
| --- | --- | --- | --- | --- |
| ff_cold_1v5 | 345.8 mV | 23.2 /V | 0.098 MHz | 100 % |
| ss_hot_1v5 | 430.0 mV | 21.6 /V | 0.017 MHz | 100 % |
