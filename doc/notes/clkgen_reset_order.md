# rstf released too early after a late rst edge

## Failure

In the first clkgen the reset latch (rst_hold) cleared as soon as ph1 was
high. With rst falling 10 ns after the clk edge, rstf fell only 17 ns after
rstv at tt, less than the 29 ns non-overlap. If rst arrived later than one
non-overlap after the edge, ph1 would already be high and rstf would follow
rstv by a few gate delays, so the chopper plates could move before the
virtual grounds were released.

## Fix

The release now passes its own delay stage (MN49, CD3, the same L=10 and
102 fF as the non-overlap stages), and the latch clears only when ph1 and
rst_b_dly are both high. rstf now falls 30 ns after rstv at tt, and never
less than one delay stage after it.
