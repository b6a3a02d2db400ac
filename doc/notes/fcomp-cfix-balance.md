# C_fix and the balance frequency at tt

With C_fix at 68 units, as planned, and code 25, a scratch run of rail_fcomp alone at tt (V_DD held at
0.4 V, phases from a 1 MHz bench clock) balanced x against half near 0.94 MHz instead of 1 MHz. The
loop would then have locked about 6 % slow and missed lock_tt.

The cause is the capacitance that the plan left out of C_S. Each switched node carries the drain
junctions of its two switches, and bit 0 is built from two half units whose perimeter share is larger.
Together they add about 6 % to the charge drawn from x each period.

C_fix was cut to 62 units (31 a half). The same run then balanced at 1.006 MHz. The code range becomes
0.71 to 1.44 of the nominal C_S, still centred on the corners' spread, which put the balance at about
0.82 MHz at slow_cold and 1.21 MHz at fast_hot for code 25.

The phase switches, narrowed to 0.15 um for the small inner node, carry less channel charge away from
it at each edge. The balance of code 25 at tt fell from 0.9995 to 0.9957 MHz, and the trim unit of each
half went from 2.09 to 1.91 um square, which gives 1.0001 MHz.
