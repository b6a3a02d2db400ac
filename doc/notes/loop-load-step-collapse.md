# Whole loop: a 1 us load step empties C_L

`make load-step` (doc/runs/load-step.tt.txt, 2026-12-23, tt, schematic) steps the load from 0 to
100 uA in 1 us at 80 us, with the loop locked at 0.393 V. V_DD fell to 0 V, clk_ro stopped from 80 to
about 125 us, the brown-out detector kicked the pre-bias and the wake started again, and at 165 to
180 us V_DD averaged 0.391 V with f_RO at 0.949 MHz. The peak stayed at 0.393 V, so the release of
the domain was not the risk here; its logic would lose its state.

Cause: the ramp draws 50 pC in its first microsecond, while C_L holds 39 pC at 0.393 V (the
design review's R4), so the pass current must follow the ramp within a fraction of a microsecond.
vctr has to rise by about 0.35 V for 100 uA (the architecture's estimate). When V_DD falls, C_b
pulls n1 down and XM9 lets go of vctr, but only the second stage's source, 3.5 units of the
ibn_pass mirror, then raises vctr against C_c. Read from the netlist, that is some tens of nA into
6 pF, a few mV a microsecond, so vctr would need tens of microseconds. The collapse therefore
follows from the second stage's class-A pull-up, not from the loop's small-signal margin, which
the stability bench measures at 81 to 87 deg with 100 uA.

Fix: open. A fast path from vdd to the pass gate is needed, such as a second stage whose pull-up
grows with the fall of n1, which the architecture allows where a load step needs it. Until it is
built, the brown-out restart brings the domain back, and the case stands in `signoff/pending`
(load_step_run) and in the design review as S1.
