# Gate delays lost in a coarse transient step

## Failure

The first clkgen_phases bench ran the whole sequence with a 2 ns step. It
reported the feedback chopper turning on 5 ps before rstf fell, which the
logic does not allow. A scratch run with a 0.05 ns step gave 0.43 ns in the
right order, because the coarse step spanned a whole gate edge and the
measure interpolated across it.

## Fix

The bench now takes every edge timing from a second, short transient with a
0.1 ns step, and keeps the 2 ns step only for currents and held states.
