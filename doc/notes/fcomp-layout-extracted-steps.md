# rail_fcomp layout: trim steps on the extracted cell

On the extracted netlist of the planned array (commit 4f3ba44, `signoff extract
signoff/rail_fcomp.toml rail_fcomp`) the wiring of the C_S array is about as large as its
capacitors. The trim-step bench on that netlist (`signoff sim signoff/rail_fcomp.toml fcomp --corner
tt -j 1`) balances code 25 at 0.512 MHz instead of 1.000 MHz, and steps by +8 % from code 15 to 16
and by +7 % from 31 to 32, so the trim is not monotonic. The row trim_step allows 2 %.

| net | MIM units | wiring |
| --- | --- | --- |
| busa, busb | 179.5 fF | 147.2 fF, 175.1 fF |
| s5a | 86.4 fF | 78.4 fF |
| s4a | 43.0 fF | 49.5 fF |
| s3a | 21.3 fF | 40.5 fF |
| s2a | 10.4 fF | 33.9 fF |
| s1a | 5.0 fF | 23.0 fF |
| s0a | 2.3 fF | 23.0 fF |

The cause is wiring that every net pays once, whatever its weight. Each net runs a metal3 drop down
its columns to the channel, a metal2 bus along the channel to its switch lane, and the lane itself,
about 20 fF a bit. Each unit adds another 2 to 3.6 fF for its TopMetal1 strip and via island. The
small bits thus weigh several times their share and bit 5 less than bits 4 to 0 together, and the
fixed halves carry almost twice their units, which moves the balance down by half.
