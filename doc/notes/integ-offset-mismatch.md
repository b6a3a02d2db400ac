# rail_integ: input offset under mismatch

Twenty fixed-seed mismatch samples of the integ bench at tt (`signoff sim benches/mismatch.toml integ
--corner tt`, schematic, commit 89736fb) gave an offset sigma of 2.67 mV, from -7.98 to 2.86 mV,
against a target of 1 mV. At about 1 % of f_RO a millivolt near 0.4 V this spreads the lock by 2.7 %
sigma before trim. Five samples of the loop bench at code 25 locked from -6.1 % to 1.9 % off 1 MHz.

The mirror of the first stage dominates. A 2 mV step in series with the gate of XM4 moved the offset
by 1.52 mV, a 1 % longer XR4 by 1.01 mV, and a 1 % longer XRX by 0.92 mV. The kit draws the threshold
of an hv nmos with 7 mV um over the square root of its area, so the 1 um by 4 um mirror devices
differ by 4.9 mV sigma, which is worth about 3.7 mV at the input. The 8 um by 8 um hv pmos pair
differs by 0.8 mV sigma. The 0.1 V across the mirror's degeneration does not reduce the mirror's share
below the pair's, as the sizing assumed, because the degenerated input pair has only 0.15 uS.

## Fix

The mirror devices XM4 and XM6 are now 2 um by 16 um, 32 um2 each, at half the former W/L, so their
thresholds differ by 1.75 mV sigma and their current density is lower. With the same 20 seeds the
offset sigma fell to 0.96 mV, from -2.51 to 0.80 mV. A first try at 1 um by 24 um gave 1.03 mV. The
pair's 0.8 mV is now the larger share, and a larger pair would load x, whose capacitance sets the
comparator's lag. Without mismatch the offset is -0.01, 0.02 and 0.01 mV at tt, slow_cold and
fast_hot, and integrator_pm is 88.9, 90.4 and 86.8 degrees (`signoff sim` of the integ bench on
the schematic). The mirror's two gates now put about 0.2 pF on dh, with its pole near 100 kHz, about
half the signal path. The phase margin with no load fell from 68.0, 67.4 and 71.7 to 64.5, 64.2
and 69.0 degrees at tt, slow_cold and fast_hot (clean-clone CI run of commit ed26f28). Five loop
samples at code 25 (`make mismatch`, commit e10d4ec) then locked from -3.38 % to 0.25 % off 1 MHz,
1.30 % sigma, against -6.1 % to 1.9 % and 3.1 % sigma before.
