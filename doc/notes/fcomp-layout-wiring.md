# rail_fcomp layout: wiring capacitance of the C_S array

The first drawn array placed the units of both halves on a checkerboard and dealt each bit's point
pairs over the rings around the centre, so every column held six to eight nets. Each net ran a metal3
line down its column from its highest unit to the channel, at the minimum pitch of 0.42 um, and the
channel buses sat at 0.5 um. DRC and LVS passed, but the capacitance extraction (`signoff run
signoff/rail_fcomp.toml --only drc,lvs,pex -j 1`, commit 36c487b) gave 2292 fF of wiring in all.

| net | wiring to all other nets |
| --- | --- |
| busa | 299 fF |
| busb | 383 fF |
| s5a | 249 fF |
| s4a | 165 fF |
| s3a | 113 fF |
| s2a | 69 fF |
| s1a, s0a | 43 fF, 44 fF |

The largest pairs were busa to busb (164 fF) and busb to s5a (112 fF). That is the side-wall coupling of
neighbouring metal3 lines 0.22 um apart over some 60 um in each column. The unit is 5.4 fF, so these
loads are worth tens of units, they couple the two antiphase halves, and a bit's coupling to a bus
changes with the code.

The fix keeps the checkerboard and the point pairs but deals the pairs so that a column holds at most
four nets, with the halves' lines at the two sides of the column and a vss line between them, at a
pitch of 0.7 um or more. The C_S buses in the channel move to a 1 um pitch, with the static select
buses between the half A group and the half B group.

## After the fix

With the planned array of commit e4c85b2 (`signoff extract signoff/rail_fcomp.toml rail_fcomp`), the
wiring fell to 1786 fF in all and busa to busb to 10.9 fF. The capacitance on each net is:

| net | MIM units | wiring | of it to vss |
| --- | --- | --- | --- |
| busa | 179.5 fF | 147.2 fF | 79.5 fF |
| busb | 179.5 fF | 175.1 fF | 90.4 fF |
| inner | 183.3 fF | 41.7 fF | 29.2 fF |
| x | 51.4 fF | 32.3 fF | 20.6 fF |
| half | 151.6 fF | 40.8 fF | 13.7 fF |
| s5a | 86.4 fF | 78.4 fF | 38.9 fF |
| s4a | 43.0 fF | 49.5 fF | 18.0 fF |
| s3a | 21.3 fF | 40.5 fF | 16.9 fF |
| s2a | 10.4 fF | 33.9 fF | 14.3 fF |
| s1a | 5.0 fF | 23.0 fF | 7.0 fF |
| s0a | 2.3 fF | 23.0 fF | 8.3 fF |

The MIM column is 1.5 fF/um2 of area and 0.04 fF/um of edge. Each unit carries about 2 fF of its
own, mostly the TopMetal1 strip to its via island over the vss sheet, which scales with the bit. The
rest is the drop in each column, the channel bus and the switch's lane, which every bit pays once.
Bit 0 and bit 1 thus carry several times their own capacitance, and bit 5 gets less wiring than bits
4 to 0 together, so the step from code 31 to 32 is likely to fall well short of one LSB on the
extracted netlist. The fixed halves also carry 80 to 100 % more than their units, which moves the
balance frequency far down the code range. This is still open. It needs the bits' switches beside
their units, so that the shared wiring of a bit is short, and the last units sized again from the
extracted figures, as was done for the switch junctions.
