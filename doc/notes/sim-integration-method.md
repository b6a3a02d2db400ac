# Trapezoidal integration stops at the ring's first output edge

A whole-loop wake stopped with "timestep too small" at node vbat exactly where clk_ro made its first
edge and the phases started: at 28.7 us at tt in the first trial, and at 29.3 us (fast_hot), 31.4 us
(slow_cold) and 35.5 to 36.7 us (tt) with the later integrator. The undamped trapezoidal method rings
on the stiff nodes that such an edge hits, and the step collapses.

ngspice's xmu blends the trapezoidal method with backward Euler. At 0.4 it carried the first tt case
through the edge at no extra cost, but the fast_hot case still stopped at 0.4 and at 0.25. At 0.1 it
ran through, at 2.2 times the CPU time of the undamped method for the ring alone. Gear at reltol 2e-4
runs through every case tried, at a cost close to that of xmu 0.1 (45 against 39 s for the same 30 us
fast_hot wake) and with second-order accuracy, so every configuration now runs
`method=gear reltol=2e-4`. Gear at reltol 4e-4 saved only 7 % on the same case.
