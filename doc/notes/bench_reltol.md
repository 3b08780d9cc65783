# Numerical spread of the chopped transients

## Failure

The wake bench with 30 mismatch samples at ss_cold gave 145.4 to 155.3 us in
29 samples and 250.5 us in sample 9, against the 250 us of wake_up_time
(`signoff sim benches/curves/loop.toml wake --corner ss_cold --samples 30`,
default tolerances). Sample 9 reached its final level at about 150 us like
the others, but its averages over whole chopping periods then moved between
31.38 and 31.75 mV, so the 1% band of 0.32 mV was left and re-entered until
250 us. The period-to-period spread of the offset bench at ss_cold, a median
of 4.6 uV and up to 43 uV between the four averaged periods of one sample,
has the same origin.

## Cause

ngspice's default reltol of 1e-3 lets each node move by about 1 mV on a
common mode near 1 V before the time step is cut. The differential output of
the wake bench is 32 mV, and its 1% band is 0.32 mV, so the error of the
integration is as large as the band. At ss_cold the switching edges are
slowest and the error is largest.

## Fix

Every sign-off configuration and the whole-circuit curves run with
`reltol=1e-4` ([spice] options). Sample 9 then settles at 153.3 us, and its
period averages agree within 0.01 mV (31.505 to 31.515 mV). Samples 1 and
9 of the wake bench took 136 and 158 s against 98 and 131 s, in plain
ngspice copies of their decks with the option added.
