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

## The second section as built

The second section was first built with the sizes above. The ripple at x fell to 16, 17 and 14 mV at
tt, slow_cold and fast_hot, but the bench's phase at 43 kHz from the clock's frequency to x was 22.3
degrees at slow_cold, more than the 21.5 of the single section and well past the 18.3 of a 130 kHz
pole. Below a few hundred kilohertz the filter resistor is small beside the capacitors' reactance, so the
capacitance at x adds to that of inner in the average, while only the inner part shares each edge's
charge. The 0.22 pF at x slowed the average by about half as much again. The integrator's input pair
adds 85 to 94 fF at x as well, which the bench now carries as 100 fF.

Inner now has 0.18 pF and x 0.05 pF of its own, joined by 1.3 MOhm of rhigh. With the 100 fF load and
code 25 at its balance, the lag at 43 kHz is 13.6, 16.5 and 11.0 degrees and the ripple at x 24, 28
and 20 mV at tt, slow_cold and fast_hot. At the codes that balance near 1 MHz, code 6 at slow_cold and
code 38 at fast_hot, scratch runs gave 15.8 and 11.1 degrees with 20 and 23 mV. A smaller inner node
lowers the lag and raises the ripple. At slow_cold and with no capacitor of its own at x, 0.15 pF with
2 MOhm gave 16.0 degrees and 26 mV, and 0.22 pF with 2 MOhm gave 17.3 degrees and 23 mV. Each 30 fF
more or less at x moves the lag there by about 1.2 degrees and the ripple by about 4 mV.

Inner now swings by 75 to 137 mV and falls by about half its value at each edge, so x averages
further below V_DD/2 than before. The note on the ripple offset gives the new divider ratio.
