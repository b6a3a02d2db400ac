# rail_fcomp: x averages below V_DD/2 at balance

With the clock at the balance frequency measured with x held at V_DD/2, the free x averaged 7.5 mV
below half at tt with C_X at 1.2 pF, and 9.3 mV below with 0.9 pF. The loop integrates x - half, so it
would lock where the average of x equals half, about 9 % below 1/(C_S R_REF), and miss the lock row.

Each half of C_S takes its charge at the end of its phase, when x stands at the top of its ripple, while
R_REF carries V_DD minus the average of x. The charge per period is therefore set by the peak of x, and
the average sits about r/2 of the peak lower, where r is the fraction by which x falls at each edge. The
fraction depends on the ratio of the capacitors only, so for a given code it is nearly the same at every
corner and supply.

The lower arm of the half divider is now 9 % shorter (421 um per segment against 463 um), so half sits
near 0.476 V_DD. At the balance of code 25 the average of x now stands -0.01 mV from half at tt,
-0.10 mV at slow_cold and 0.37 mV at fast_hot, under 0.6 % of f. The trim moves the code and with it r.
At code 10 at slow_cold and code 44 at fast_hot, which balance near 1 MHz, the offset was 1.5 mV and
-0.9 mV, about 1.3 % of f either way, which the trim takes up.

## With the second section

Inner falls by about half its value at each edge, and x, which averages what inner does, sat 9.5 mV
below half at tt with the divider above. The lower arm is now 381.3 um, 18 % shorter than the upper,
so half sits near 0.452 V_DD. The average of x then stands 0.00 mV from half at tt, -0.66 mV at
slow_cold and 0.94 mV at fast_hot, 0.6 % and 1.4 % of f at the two extremes. The spread grows with
the fraction lost at each edge. Part of it is the charge that the gates of the phase switches put on
the small inner node, which grows with vpin over V_DD. Phase switches 0.15 um wide in place of 0.5 um
cut the spread between slow_cold and fast_hot from 2.1 to 1.6 mV. The offset also moves with the code,
to 2.2 mV at code 6 at slow_cold (1.8 % of f) and -0.1 mV at code 38 at fast_hot, which the trim takes
up as before.
