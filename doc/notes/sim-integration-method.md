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

Gear at reltol 2e-4 later stopped the same way, always at an edge of the ring's level shifter, in
most whole-loop runs of the rebuilt loop, between 30 and 100 us. The shifter's internal nodes and the
dummy stages' outputs held only junction capacitance; with wire estimates of 0.5 to 1 fF on them the
ring alone ran 100 us at reltol 2e-4 where it had stopped at 7 us. The loop runs still stopped in
about one run in three, now reported at vbat or vpin, which came through 1 and 10 ohm. A shunt of
1e12 ohm on every node, reltol 5e-5, looser abstol and vntol, the KLU solver and the trapezoidal method
did not help; trtol of 1 and backward Euler (gear of order 1) did, at two to three times the CPU time.
With ideal supplies at reltol 1e-4 the runs that had stopped ran to 100 us, so the loop benches feed
vbat and vpin from ideal ramps and every configuration runs `method=gear reltol=1e-4`.
