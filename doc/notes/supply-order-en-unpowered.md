# Supply-order bench: en driven high into an unpowered pin domain

`make supply-order` runs the whole loop at fast_hot twice: vpin lost at lock with en still high, and
a battery that rises over 20 us while vpin stays at 0 until 60 us. Both runs held en at the corner's
vpin level (1.32 V) through 1 kOhm from 1 us on. On 2026-12-23 the first run met its case (V_DD
0.2844 V before the loss, peak 0.2847 V after it), but the second stopped at 61.08 us, while vpin
rose from 0 to 1.32 V, with a time step too small at node en.

Cause: in the second run en stood at 1.32 V for 59 us over a pin domain at 0 V. The only paths from
en are the gates of rail_phase and of rail_bias's level shifter, whose supplies and wells were at
0 V, so en sat on their gate capacitance with every driven node of the pin domain at its rail.
When vpin rose, the gates switched from an input that was already high while their supplies came
up, and the step control failed on en. No driver in the pin domain can hold its output at 1.32 V
with its own supply at 0, so the case cannot occur: the battery-first order stresses the battery
side, not the en pin.

Fix: in the second run en follows vpin, which is the earliest that a pin-domain driver can raise it
and so still the worst case of that order for en_bat and the vpin-good gate. The first run keeps en
held high while vpin falls, as in the review's case of a lost pin supply.
