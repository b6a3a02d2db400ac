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

## First change

The plan now gives each column to one half, with half B the mirror image of half A, and joins the
vertically adjacent units of one net on TopMetal1. Each run of a net has one via island, under its
lowest unit, in place of one island and metal4 jog a unit. The small bits sit at the foot of the two
middle columns of each half. DRC is clean and LVS matches (`signoff run signoff/rail_fcomp.toml
--only drc,lvs,pex -j 1`, commit c6f8507), and the extraction of that commit gives the wiring
below.

| net | wiring, half A | wiring, half B |
| --- | --- | --- |
| bus | 113.7 fF | 141.5 fF |
| s5 | 56.9 fF | 66.2 fF |
| s4 | 40.7 fF | 47.8 fF |
| s3 | 25.8 fF | 30.1 fF |
| s2 | 22.8 fF | 30.7 fF |
| s1 | 20.7 fF | 26.7 fF |
| s0 | 18.2 fF | 22.4 fF |

The part that scales with the units fell by about a third, but each bit still pays 18 to 27 fF for
its drop, its channel bus to the switch row left of the array and its lane, and bit 0 can absorb no
more than 0.15 fF by a smaller unit, since 1.14 um is the least MIM width. The select and hold
switches must move under the array, beside the foot of each bit's columns, before the units can be
sized again from the extraction. On this netlist the trim-step bench at tt (`signoff sim signoff/rail_fcomp.toml fcomp --corner tt
-j 1`, commit 21429a8) balances code 25 at 0.582 MHz, with steps from -6.3 % to +6.4 %, so the
trim is still not monotonic. That step and the re-sizing of the buses, CI, CX and CH are still
open.

## The loop on the drawn cell

The loop bench at tt was run once with the extracted first plan in place of the schematic (`signoff
sim` of 2026-12-23 on a merge of commit 4f3ba44 with the layout work). It locked at 0.478 MHz, so
lock_tt gave -52 % and lock -6.7 %. The loop has not been run with the second plan. Its code 25
balances at 0.582 MHz at tt, and the loop settles f_RO where the comparator balances, so lock_tt
fails at tt with this cell too. Code 0, the highest balance, lies at 0.854 MHz at tt and 0.714 MHz
at slow_cold (clean-clone CI run of ed26f28), so no code reaches 1 MHz there and trim_error fails
on the array as drawn. The loop benches keep the schematic of rail_fcomp until the steps above are
mended.
