# Sequencer figures not read by signoff

## Failure

In the first signoff run of the sequencer bench, the command printed
sequencer.failures = 0, sequencer.unknown_outputs = 0 and
sequencer.powerup_ready_early = 128, and signoff reported that no line
'name = number' was printed. Both rows of the sequencer were left without a
value.

## Cause

signoff names a figure after its bench, so the row figure
sequencer.failures is read from a line `failures = N` printed by the bench
sequencer. A name that already carries the bench name is not matched.

## Fix

The testbenches keep the full names in their own logs, and the run script
drops the bench prefix when it prints the figures. The rerun gave
failures = 0, unknown_outputs = 0 and powerup_ready_early = 128, and both
rows were met at tt.
