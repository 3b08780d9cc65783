# Held operating point of the bootstrapped choppers

## Failure

The first stability and noise decks held the choppers by stopping CHOP_CLK
high or low and used the whole core with clkgen. Every operating point needed
ngspice's transient fallback. With the clock held low, clkgen's reset latch
settled set, so phase 2 was measured with the loop in reset and no loop gain.
At ss_cold the noise read 98 nV/rtHz, 63 nV/rtHz of it from the input chopper,
and the margins differed between the phases. The cause is that an operating
point cannot charge the bootstrap capacitors of chopper_tg, so a held switch
sits at a plain gate drive, which at ss_cold is inside its dead band.

## Fix

The small-signal decks now drive the signal path (mloop) with held phases
from the bench and the real bias cell, and hold every conducting chopper gate
where a freshly charged boost capacitor puts it, the input plus 0.93 AVDD,
and every off gate at VSS. Both phases then give the same margins, and the
noise is 41.5, 40.1 and 39.9 nV/rtHz at tt, ss_cold and ff_hot. The held
gate level is a bench assumption taken from the chopper_tg document.
