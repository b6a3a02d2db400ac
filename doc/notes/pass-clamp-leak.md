# vctr clamp leakage at fast_hot

The first vctr clamp in rail_pass was two stacked hv NMOS diodes (w=2u l=0.45u), meant to conduct near
1.3 V. The integ bench, which loads rail_integ with a copy of the gm cell and this clamp, showed the
clamp conducting from about 0.7 V at fast_hot: the integrator's DC gain fell from 91 dB to 70 dB, and
the follower could not bring vctr above about 1 V, an offset of 90 mV at the top of the common-mode
range.

The cause is the thresholds of the hv NMOS at ff and 70 C, about 0.35 V a diode at the nA level, so
two of them reach the gm cell's standing point of 0.63 V at that corner.

The clamp is now three diodes of w=1u l=1u. Their leakage at the standing point falls to the pA range
at every corner. They clamp near 1.4 V at fast_hot and above the reach of the output stage at
slow_cold, where the pass current is held by the stack's headroom instead (about 190 uA in
``make pass-dc``).
