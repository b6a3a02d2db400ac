# rail_ring stage count

The ring has 39 stages: the enable NAND2 and 38 inverters, all with the kit's nand2_1 and inv_1 sizes.
Each stage drives the next stage, one inv_1 input whose output is left open and a 0.8 fF wire estimate.
Stage 21 drives the tap buffer in place of its dummy, so every stage carries the same load.

tools/delay_table.py sweeps one such stage, driven by two like it, from 0.2 to 1.1 V and writes
tables/delay.csv. Interpolating ln f of the 39-stage ring from that table gives:

| corner | V_DD at 1 MHz | k_v = d ln f / dV_DD |
| --- | --- | --- |
| tt | 0.392 V | 22.7 /V |
| slow_cold | 0.491 V | 26.4 /V |
| fast_hot | 0.272 V | 18.8 /V |

The lock voltage moves by only ln(N2/N1)/k_v with the count, about 10 mV between 31 and 41 stages at
tt, so no count in that range brings the tt lock to the middle of 0.38 to 0.42 V. 39 stages keep the
planned logic depth and the simulation cost; 41 would gain 2 mV for 10 % more time points.

At 1.1 V the ring runs at 180 to 280 MHz, depending on the corner, and the shifter has to follow it
there.
