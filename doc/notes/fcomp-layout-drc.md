# rail_fcomp layout: first DRC run

The first GDS of layout/rail_fcomp.py passed LVS and failed the kit's deck on three rules.

| rule | count | place | cause |
| --- | --- | --- | --- |
| Sal.d | 39 | tops of the lower divider arm | 76.26 um strips of the lower arm stood 0.85 um from the 92.6 um strips of the upper arm, whose SalBlock ran on 0.15 um from the short strips' contact heads |
| M2.c1 | 38 | bottom and top heads of the upper arm | the metal2 stub of each jumper began at the via's centre, so the via had no end cap |
| TM1.b | 6 | under the filter caps | the TopMetal1 of the caps stood 1.33 um above that of the top dummy row |

The lower arm is now drawn in strips of the upper arm's length, 16 of 92.6 um and two of 21.8 um, with
the same total of 1525.2 um. The two short strips stand 1.35 um beyond the block, and the arm's jumpers
moved to metal4 so that they pass the upper arm's terminal drops on metal3. The stubs now start 0.15 um
behind the via, and the caps moved 0.5 um up. The run after these changes reported no DRC errors, and
LVS matched 180 devices and 19 ports, at commit 36c487b.
