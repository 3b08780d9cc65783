# Start-up bench with lumped bias loads

## Failure

The start-up bench drove the bias cell alone, with lumped gate loads in place
of the blocks that it biases and parks: a PMOS W=60 L=8 nf=30 on vbp, an NMOS
W=40 L=20 nf=16 on vbn, W=8 L=1 devices on vbpc and vbnc and MIM units on
vcmo, pda and pdab. Benches must load each block with its next stage, and a
load list kept apart from the consumers is not updated when one of them
changes. Nothing in CI compared the two.

## Cause

The lumped devices stood for the consumers' gates alone. On the present
netlists the consumers hold 496 um2 of gate on vbp and 700 um2 on vbn
against 480 um2 and 800 um2 of the lumped devices, but 32 um2 each on vbpc
and vbnc against 8 um2, and the lumped loads carry none of the consumers'
junctions, wiring or couplings to the outputs.

## Fix

The bench places the analog part itself, with the bias cell, clkgen, the
extracted core and the signal path with their wire loads, a balanced bridge
and 5 pF on each output. The clock and chop_en are held low and rst high, and
the unit probes have their gates on the analog part's vbp and vbn.

## Runs

Each figure below is the later of the two probes at ss_cold, with reltol
1e-4, from `signoff sim signoff/mirrorchop.toml startup --corner ss_cold` on
the bench before and after the change, or on a scratch copy of the new bench
changed as the first column says. The core is extracted in every run of the
analog part.

| Bench                                        | After the ramp (us) | After the enable (us) |
|----------------------------------------------|---------------------|-----------------------|
| lumped loads, 20 ns steps                    | 7.93                | 8.53                  |
| analog part, 10 ns steps                     | 7.96                | 8.58                  |
| analog part, 20 ns steps                     | 7.96                | 8.58                  |
| analog part, 50 ns steps (the bench)         | 7.93                | 8.56                  |
| analog part with the lumped vbp load added   | 12.04               | 12.56                 |
| analog part with every lumped load added     | 13.73               | 14.29                 |

The lumped loads gave the start-up of the analog part within 0.05 us at
ss_cold. At the other sign-off corners they read longer, as the following
table of bias_settle_us from the two CI runs shows.

| Bench                                      | tt    | ss_cold | ff_hot | ff_hot_rchigh |
|--------------------------------------------|-------|---------|--------|---------------|
| lumped loads, CI run of commit 436e094     | 8.162 | 8.528   | 7.696  | 9.289         |
| analog part, CI run of commit d93b377      | 7.605 | 8.555   | 7.018  | 8.277         |

At ss_cold the time follows the vbp load most, and a second vbp load of 30
units adds 4 us. The run with the vbp load added used 200 ns steps, which
read about 0.1 us early. The bench keeps 50 ns steps, which read within 0.03
us of 10 ns steps. Its run time is in the README's compute table.
