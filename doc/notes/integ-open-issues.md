# rail_integ: what the first cut does not meet

The start-up pre-charge overshoots. The fast leg stops when vctr passes the XMPV detector, but the
second stage, whose input node was pulled low during the pre-charge, keeps vctr rising for a few
microseconds, so vctr reaches 0.9 to 1.1 V by 10 us after wake, above the gm cell's standing point of
about 0.7 V. In the loop that is a pass current step of the order of 100 uA at wake. A fix is to stop
the pre-charge leg from pulling m below the second stage's input, for example by clamping m to n1 or
by driving the pre-charge into vctr only. After the start-up lets go, vctr still drifts by 30 to 80 mV
over 30 us while the second stage recovers.

At fast_hot the integrator's DC gain in the bench is 70 dB, because rail_pass's two-diode vctr clamp
conducts near 0.7 V at that corner; without the clamp the gain is 91 dB. The same clamp stops the
follower at a common mode of 0.4 V (offset 90 mV), where vctr has to reach about 1 V. At fast_hot the
transfer also lags more (-49 degrees at 15 kHz against -34 at tt), so its -45 degree point does not
appear.

Mismatch: the pair has 160 um2 a device, but every device of the divided mirrors adds its own
threshold mismatch, multiplied by 1 + g_m R (about 1.3), and the short outputs XM6 and XM8 and the
small PMOS diode XM7 (15 um2) dominate. Five fixed-seed samples at tt gave an offset spread of -6.0 to
5.5 mV, a sigma near 4.7 mV, against the target of under 1 mV. Larger mirror devices cost the pole at
their nodes and, for the outputs, the lag described in integ-mirror-lag.md; reaching 1 mV needs about
20 nA in the output branches or a smaller division, with C_c and R_c rescaled.
