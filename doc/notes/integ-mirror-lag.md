# rail_integ: lag in the divided mirrors

The first stage divides the pair current by 50 in its mirrors, so the output devices XM6 and XM8 carry
about 0.5 nA. The first cut made them long (L of 100 and 138 um) so that they matched their diodes'
current density. The integrator transfer then lagged its ideal PI shape by about 30 degrees at 10 kHz,
and the effective g_m1 fell in phase by 26 degrees at 10 kHz while every mirror node had its pole above
130 kHz. The lag came from the long channels themselves, whose charge at 0.5 nA cannot follow the gate
within a loop period.

The outputs are now short (L of 39 and 50 um, W of 1 um), which leaves about 14 degrees of excess lag at
15 kHz at tt. Short narrow devices at first gave a systematic offset of 56 mV, because the two paths'
ratios no longer matched; widening both outputs to 1 um and setting XM8 to l=39u brought it to -1.0 mV
at tt, 3.6 mV at slow_cold and -0.3 mV at fast_hot.
