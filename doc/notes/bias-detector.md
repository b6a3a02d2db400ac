# rail_bias vpin-good detector

The detector node lost is pulled down by an hv NMOS whose gate is vpin. Without vpin, lost is held high by a keeper, by a capacitor to vbat while the battery ramps, and by a bias-free pull-up (XMPV with two diodes) that conducts only when vpin is near 0. While the reference runs, a 12.5 nA copy of it also pulls lost up, so a slowly falling vpin is caught near 0.5 V. en_bat is the NOR of the level-shifter latch and a buffered lost, so en_bat is low whenever lost is high, whatever the latch holds.

Four faults were met on the way, all in slow vpin ramps or in the battery ramp without vpin.

A 0.5 um by 40 um keeper fought a 0.5 um by 8 um pull-down at fast_hot: with vpin at 1.32 V and vbat at 3.3 V, lost stayed near 1.3 V and the block drew 107 uA. The pull-down is now 1 um by 1 um, and the keeper is a short device in series with a 40 um long PMOS whose gate is tied to vss.

The reference copy on lost was mirrored from pgate, which the start-up kick drives far below its final level. During the kick that copy carried tens of microamperes, lifted lost, dropped en_bat, and en_bat chattered while vpin rose through 0.55 to 0.75 V. A switch driven by kick (XMPE) now keeps the copy off until the start-up has let go.

With only the keeper and the reference copy, lost could stay low after vpin was lost while en was already low, and a later en without vpin gave a short en_bat pulse. XMPV now sets lost in that case without any bias.

A 200 um long keeper gate loaded lost_b so heavily that lost_b followed the battery ramp, and en_bat reached 0.75 V with vpin at 0. The long device now has its gate on vss, and the capacitor from vbat to lost is 37 fF. en_bat now stays below 40 mV through the ramp without vpin.

With en high and vpin ramped over 200 us, en_bat rises at vpin 0.63 V at tt, 0.67 V at slow_cold and 0.64 V at fast_hot, and falls at 0.48, 0.53 and 0.45 V. While vpin crosses the threshold slowly, the inverters and the start-up draw up to 33 uA at tt and 180 uA at fast_hot for a few microseconds. The steady states draw nothing beyond the reference.
