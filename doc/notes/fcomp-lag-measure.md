# rail_fcomp: measuring the lag at 43 kHz

The fcomp bench measures the averaging lag by sweeping the clock's frequency by 3 % at 43 kHz and
correlating x with the sweep over two sweep periods under a Hann window. The first version drew the
phases from behavioural sources that put a threshold on the sine of the swept clock phase. Its result
moved with the time step. On the single-section comparator at tt it read 18.1 degrees with a 5 ns
maximum step and 17.8 with 2 ns, and the amplitude changed by 3 %. The simulator places an edge that a
behavioural source makes only to within its step, while the sweep moves a half period by just 15 ns.

The phases are now pwl sources whose corners the control block computes with Newton steps on the
swept phase, so every edge is a breakpoint. The lag then agreed within 0.1 degree between 5 and 2 ns
steps, between sweeps of 1.5, 3 and 6 %, and with the window started at 9 or 12 us. On the
single-section comparator it matched the pole that the bench takes from the settling of x, with 18.2,
21.5 and 14.9 degrees at tt, slow_cold and fast_hot against 18.2, 21.7 and 14.9 for single poles at
131, 108 and 161 kHz.

Two more changes follow the inner node. The balance runs hold inner, since a hold at x would draw
R_REF's current through the filter resistor and move the balance. The reference copy in the loop
bench holds the same node and still gives 1.0001 MHz at tt. The tie error was read 3 us into the tie,
while half still settles through its own pole and x trails it through the filter, and it read up to
0.8 mV at slow_cold. The tie is now high from the operating point, so the reading is its dc error,
0.14, 0.62 and 0.07 mV at tt, slow_cold and fast_hot, as with the single section.
