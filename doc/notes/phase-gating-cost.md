# Gated phases and the cost of a loop time point

The first rail_phase gated a pair of phases and a pair of discharge lines for each code bit in logic,
24 outputs in all. It held 174 transistors, as many as the ring. A 3 us run of the whole loop at tt
showed that every time point costs about 10 ms of CPU, and the ring's edges set the number of time
points, so the gating logic alone added about a third to every loop bench.

The gating was moved into the switches. rail_phase now gives one non-overlapping pair phi1 and phi2,
and a select pair sel_k and selb_k per bit (code_k and en). In rail_fcomp each half of a bit has a
select switch in series with its phase switch and a hold switch to ground on selb_k. The node between
the two series switches stays at x while the bit is unselected, so it draws no charge. rail_phase
fell to 53 instances, and the phases still meet the non-overlap of every switch because all of them
come from the same pair.

The select pair was then cut to a NAND2 per bit. sel_k is code_k itself and selb_k is code_k nand en,
the six gates sharing one foot. While en is low both phases are low and every hold switch is on, so a
bit whose select switch is still on is grounded through its hold switch, as before. With en high the
pair is the same as code_k and en. rail_phase now holds 41 transistors, and a 1 MHz microsecond of
its bench costs about 0.17 CPU seconds at tt against 0.58 before (medians of four runs each).
