# rail_integ: drain voltage of the output mirror

The input pair's x side sources into n1 directly and the half side reaches n1 through one NMOS
mirror. n1 rests at the gm cell's standing point, 0.65 to 0.82 V, while the mirror's diode sits
near 0.45 V, so the output device saw 0.3 V more drain voltage than its diode. At 1.5 nA and
L of 10 um that was -0.8 mV of systematic offset at tt and -1.15 mV at slow_cold. Both mirror
devices now sit under cascodes whose gates are n1, so their drains match whatever the rest point
is, and the offset is -0.2 to -0.3 mV at the five corners run.

An earlier three-mirror version cascoded its x-side copy from n1 alone. With n1 low the cascode cut
off the only path that could raise n1, and the operating point latched with vctr at the battery.
The present cascodes only ever block the sink at n1, which lets n1 rise, so they cannot latch.
