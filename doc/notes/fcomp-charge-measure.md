# Charge per period from an averaged current

The first fcomp bench took the array's current as the average of the current into the source that holds
x, as the reference copy in the loop bench does. Its balance frequency moved with the largest time step,
from 1.000 MHz at 2 ns to 1.011 MHz at 0.3 ns, and at the default step it changed by up to 0.9 % from one
period to the next.

At each phase edge the simulator restarts with a first-order step while the switch current peaks. The
trapezoidal sum of the saved current points then differs from the charge that the simulator moved, by
an amount that grows with the step.

The bench now mirrors the held current into 1 pF and reads the charge as that capacitor's voltage,
which the simulator integrates with the same steps as the array. The result is within 0.03 % of the
finest step at the default one. The reference copy in the loop bench still averages its current and
should change the same way.
