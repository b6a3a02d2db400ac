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
