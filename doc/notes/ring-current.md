# rail_ring supply current at lock

The ring and its output shifter draw about 0.32 uA at tt with V_DD at 0.40 V and the ring at 1.18 MHz:
0.23 uA from vdd and 0.09 uA from vpin. The budget for the two together is 0.15 uA.

## Cause

The vdd current is set by the ring itself. Each of the 39 stages drives the next stage, a dummy inv_1
input and 0.8 fF of wire, and the dummy's own output also switches. The supply charge per stage and
period is 4.9 fC, which is an effective 12 fF per stage at 0.39 V. About half of that is the gate, drain
and wire capacitance. The rest is short-circuit current, because at 0.39 V both devices of a stage are
near threshold for most of each edge. The tap buffers and the shifter's input pair add about 5 %.

A budget of 0.15 uA allows about 6 fF per stage. The stage sizes, the fanout of two and the wire estimate are
what the ring must replicate, so none of them can be cut to meet it.

The vpin current is the charge of the clk_ro node with its load (about 6 fF), of the shifter's 3 um
mirror, and the crossover current of the vpin inverters, whose inputs move at the rate that the input
pair's subthreshold current allows. The mirror width is set by the slow_cold case at V_DD = 1.1 V
(see ring-shifter-stall.md), so the vpin share can only shrink with a shifter of a different kind.

## Fix

No fix within the block keeps the replica faithful. The current scales with the stage count at nearly
the same lock voltage: 31 stages lock about 10 mV lower and draw about 20 % less, which still leaves
the ring near 0.17 uA. The budget line for the ring and shifter should be raised to about 0.35 uA at tt,
which the 1.5 uA total can absorb only by cuts elsewhere; the binding 4 uA quiescent limit is not at risk.
