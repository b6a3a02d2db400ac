# integ bench: operating point at ss, 0 C, 3.3 V

At ss_cold_3v3 the follower's operating point came out 36 mV off balance, under the deck's 80 mV
stop, so the run went on with a false offset (offset_mv 36.0, 36.3 and 33.7 mV at the corner's
common mode, 0.12 V and 0.4 V). The dc sweep of the first stage's current after the reset then
failed Newton, gmin and source stepping at every point and fell back to a transient operating point
each time, and the run had not finished after 25 CPU minutes. The other five crossings gave -0.20 to
-0.03 mV of offset.

The bench's guesses are one set for each battery voltage, and the set at 3.3 V is that of fast_hot,
where the battery and the fast process come together. At ss with a 3.3 V battery the gate voltages
of the slow devices lie 0.1 to 0.3 V above those guesses, which made them the first suspect.

A trial set the slow set of gate voltages (those of slow_cold) whenever the lock voltage was above
0.44 V, keeping the input pair's source guess with the battery, since its well sits at the battery.
Newton, gmin and source stepping failed in the same way and the transient operating point came to
the same 36.03 mV to every printed digit (`signoff sim benches/targets.toml integ --corner
ss_cold_3v3 -j 1` on 2026-12-23 on commit 5c13660 with the crossing corners added, ended after the
operating point). The guesses alone are not the cause, and the trial was dropped. Whether rail_integ
has a second rest point at ss with a 3.3 V battery, or the bench misses a guess that only this
corner needs, is not known, and the case stands open.
