# rail_fcomp: step from code 31 to code 32

The bench found that code 32 balanced at a higher frequency than code 31, so C_S fell by one step where
it should rise by one LSB. The earlier netlist, with a select switch in series with every phase switch,
stepped by -3.3 % against an LSB of about 1.2 %, and the bus netlist with 0.5 um switches by -1.1 %. A
binary search from the MSB cannot settle closer than such a step.

Every selected bit switches the channel and overlap charge of its select switch and the junctions of
both of its switches along with its units, about 1.4 fF a half with 0.5 um devices. Code 31 carries
five of these and code 32 one, which is worth more than a unit.

The select and hold switches are now 0.15 um wide, which leaves about 0.45 fF a half per bit. The last
unit of each bit is drawn that much smaller (1.77 um square), and the half unit of bit 0 too (1.18 um
square), so each bit with its switches weighs its binary share. The step from 31 to 32 is now 1.00 LSB
at tt, 1.06 at slow_cold and 0.93 at fast_hot.
