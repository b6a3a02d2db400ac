# rail_phase non-overlap gap at 30 MHz

The phases come from a cross-coupled NOR pair. Each NOR sees the clock and a delayed copy of the other phase, so one phase rises only after the other has fallen and its delayed copy has followed.

The first delay was one rc stage, an inverter into 870 kOhm of rhigh and 7 fF of cap_cmim. The resistor's own capacitance made the time constant far larger than planned: the gap was 15.6 ns at 1 MHz, and at 30 MHz the 12 ns phase pulse never reached the far end of the rc. The delayed copy stayed low, the interlock was lost, and the phases met with a gap of -0.05 ns at tt and -0.1 ns at slow_cold.

The delay is now three short rc stages (165 kOhm and 3.6 fF each), each restored by a small long-channel inverter. Each stage settles well within a 30 MHz phase. The worst gap is now 5.4 ns at tt, 7.6 ns at slow_cold and 3.6 ns at fast_hot, and the 30 MHz phases stay 8.7 to 12.6 ns wide.
