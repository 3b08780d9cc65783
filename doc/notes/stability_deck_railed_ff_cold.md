# Stability deck with a railed output at ff and -40 C

## Failure

At the crossing ff, 1.98 V, -40 C the stability deck gave 110.9 deg of
differential margin and a common-mode unity gain of 40 kHz, against 85 to
88 deg and 150 to 280 kHz at every other corner. Its operating point had
OUTP at 1.61 V and OUTN at 0.84 V, with both virtual grounds at 0.06 V
against 0.18 V of vcmi.

## Cause

The small-signal decks leave the virtual grounds to gmin, because the
pseudo-resistors are open at DC in an operating point. The loop has no DC
feedback, so a few microvolts of asymmetry in the held phase drive the
open-loop output to a rail, and the margins then describe that state.

## Status

Not changed in the CI deck. A scratch copy of the ff_cold run with a 1e12 H
inductor from each virtual ground to vcmi, as in the OTA operating-point
bench, gave 85.8 deg (DM, 151 kHz) and 66.9 deg (CM, 279 kHz), and its noise
deck gave 25.0 nV/rtHz against 25.6 nV/rtHz without the hold. The same DC
hold in benches/stability.sp and benches/noise.sp would remove the case.
