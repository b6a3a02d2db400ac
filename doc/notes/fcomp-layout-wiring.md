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
