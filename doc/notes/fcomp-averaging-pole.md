# rail_fcomp: averaging pole and ripple at x

With C_X at 1.2 pF, as sized from R_REF in parallel with 1/(f C_S), the bench measured the pole at x at
105 kHz at tt instead of 130 kHz. During each half period the connected half of C_S, about 0.25 pF, sits
on x beside C_X, and the switch junctions, the end of R_REF and the wiring add about 0.1 pF more. All of
it holds the state of x, so the pole is set by about 1.45 pF.

C_X is now 0.9 pF, which puts the pole at 131 kHz at tt with the clock at the balance of code 25. The
ripple then measures 42 mV at tt, 52 mV at slow_cold and 29 mV at fast_hot. With two halves in antiphase
the ripple and the pole are tied. Each edge lets x fall by the fraction r = c/(C + c) of its peak, where
c is the connected half and C the rest of the node, and the pole is about f (r - ln(1 - r))/pi. A pole of
130 kHz at 1 MHz needs r of at least 0.19, so the ripple is at least 0.19 of the peak of x. That is
about 40 mV at tt and 48 mV at slow_cold, where x sits near 0.25 V. No size of C_X meets both limits at
slow_cold, and at tt they meet only at about 128 kHz and 40 mV. At the code that balances near 1 MHz at
slow_cold (code 10) the bench gave 111 kHz and 45 mV.

The smallest change that keeps two phases is a second section inside rail_fcomp. The switches and
0.41 pF stay on an inner node, which 1 MOhm of rhigh joins to x with 0.22 pF there. In scratch runs its
phase lag at 43 kHz came within 1 degree of the single pole at each corner (20.0, 24.5 and 16.0 degrees
at tt, slow_cold and fast_hot against 20.2, 23.8 and 16.8), and the ripple at x fell to 16 to 18 mV. It
adds no transistor and no output of rail_phase, but the budget would then be a phase lag at the
highest crossover rather than one pole, and the divider ratio and the bench's held node must follow.
Four phase groups would halve the ripple at the same pole, at the cost of two outputs of rail_phase and
about 28 more switches.
