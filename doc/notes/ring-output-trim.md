# rail_ring output stage left as drawn

The second vpin inverter of the output stage (bufferb) only restores a level that the first one
already restores, so it looked like two transistors the loop could lose. Three ways of dropping it
were tried, and none was kept.

With the NOR2 gate kept and fed from buffer, clk_ro is inverted and rises as soon as en does. The
ring bench took that edge for the ring's first, set its window from it, and found no thirteenth
edge at V_DD = 0.25 V at tt, so it reported no clock although the ring and the shifter ran.

With the gate changed to a NAND2 of buffer and en, clk_ro rests high while en is low and its first
edge after en comes from the ring. The ring bench then stopped with a time step too small at node
vdd at V_DD = 0.25 V, near 109 us at tt and 4.7 ms at slow_cold, on attempts that the unchanged
netlist runs clean. A 381 us run at tt repeats the stop.

Swapping tap and tapb at the shifter inputs keeps the polarity, but it leaves XMN1 on while en is
low, so the mirror would draw vpin current against XMNE for as long as V_DD stays up after a
power-down. That version was stopped before its results.

The two transistors are about 1 % of the ring, so the tap buffers, the shifter and the output stage
stay as they are.
