# rail_integ: the loop through C_b rang at fast_hot with no load

With C_b at 2.6 pF and a first stage of 0.25 uS, a wake with no load at fast_hot locked at 0.284 V but
rang at about 125 kHz on the way (0.25, 0.18, 0.26, 0.21 V over the first 20 us) and came within 2 %
only after about 60 us. The ring is the loop through C_b around the pass stage: the pass mirror's diode
carries about 15 nA there, its pole sits near 0.6 us, and the loop's crossover, G C_b / (C_c C_L), is
highest at fast_hot, where the gm cell's rppd degeneration is lowest.

Fix: C_b is 1.8 pF, and the first stage's degeneration went back to 3.25 Meg (0.15 uS), so the loop
through the ring keeps its crossover of about 30 kHz at tt. In the same wake the ringing was gone by
34 us. A 2 uA minimum load instead of 1 uA damped it further but costs 1 uA of the quiescent budget and
was not kept. The first step after the pre-bias still overshoots at fast_hot with no load (0.46 V peak
against 0.284 V), because the boost runs until V_DD passes the ring's start gate at 0.13 V while the
pass mirror starts from no current.
