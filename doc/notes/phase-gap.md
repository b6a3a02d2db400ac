# rail_phase non-overlap gap at 30 MHz

The phases come from a cross-coupled NOR pair. Each NOR sees the clock and a delayed copy of the other phase, so one phase rises only after the other has fallen and its delayed copy has followed.

The first delay was one rc stage, an inverter into 870 kOhm of rhigh and 7 fF of cap_cmim. The resistor's own capacitance made the time constant far larger than planned: the gap was 15.6 ns at 1 MHz, and at 30 MHz the 12 ns phase pulse never reached the far end of the rc. The delayed copy stayed low, the interlock was lost, and the phases met with a gap of -0.05 ns at tt and -0.1 ns at slow_cold.

The delay is now three short rc stages (165 kOhm and 3.6 fF each), each restored by a small long-channel inverter. Each stage settles well within a 30 MHz phase. The worst gap is now 5.4 ns at tt, 7.6 ns at slow_cold and 3.6 ns at fast_hot, and the 30 MHz phases stay 8.7 to 12.6 ns wide.

## Gate delays in place of the rc stages

The rc stages and their inverters held 16 of the block's 78 transistors, so they were replaced by gate
delays. Phase 1 is now an inverted NAND3 of clk_ro, en and the inverse of phi2, and phase 2 a buffered
NOR3 of clk_ro, phi1 and the inverse of en. Each interlock input is taken from the driven phase itself,
so a phase can only start once the other has really fallen.

With plain short-channel gates the worst gap at 30 MHz was 0.12 ns at tt, 0.21 ns at slow_cold and
0.08 ns at fast_hot, since the feedback turns at half of vpin while the gap is counted from a fifth of
it. The inverter that returns phi2 to the NAND3 now has a 1.5 um long PMOS, and the NOR3's PMOS stack
is 0.5 um long. This delays only the interlock, not the phase edges, whose 20 to 80 % times stay near
0.1 ns. The worst gap is now 0.45 ns at tt, 0.62 ns at slow_cold and 0.34 ns at fast_hot, and the
phases at 30 MHz are 15.8 to 16.2 ns wide.

The first bench run of the plain gates showed a gap of -0.5 ns at 1 MHz at fast_hot. It was the bench's
10 ns time step, which passed over a whole interlock edge in one trapezoidal step and left a ringing
waveform. The edges are now measured in a separate run with the step held to 0.1 ns, and only the
cost of a 1 MHz microsecond is taken with the loop benches' 10 ns step.
