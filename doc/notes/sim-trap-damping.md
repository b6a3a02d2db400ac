# Trapezoidal integration stops at the ring's first output edge

A whole-loop wake at tt stopped with "timestep too small" at node vbat at 28.7 us, exactly where clk_ro
made its first edge and the phases started. The same deck ran through with gear, at twice the CPU
time of the trapezoidal method for the ring, phases and comparator (3.1 against 1.6 s per simulated
microsecond at tt). The undamped trapezoidal method rings on the stiff nodes that such an edge hits,
and the step collapses.

ngspice's xmu blends the trapezoidal method with backward Euler. With xmu at 0.4 (and at 0.3) the
same wake ran past the edge, at the same CPU time as without it. Every configuration now runs
`method=trap reltol=2e-4 xmu=0.4`. The damping slows the simulated ring by 1.3 % at 0.39 V
(sim-step-ring.md), which the loop takes up in V_DD.
