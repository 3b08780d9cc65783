# Readings of the model's block runs

## Failure

The first model bench at tt (`signoff sim signoff/mirrorchop.toml model
--corner tt`) printed an in-band input noise of 9.1 nV/rtHz, which is the
bridge alone, against 31.0 nV/rtHz from the noise row. Once that was mended,
its held noise at 50 kHz read 31.49 nV/rtHz against the row's 30.96. Its
open-loop gain read 111.9 dB at tt, and the stage-2 offset term moved by a
factor of eight when the sweep was started lower.

## Cause

ngspice names a device's noise in the noise1 plot onoise.DEVICE, with its
mechanisms after a dot (a MOSFET's .1overf, .id) or, for a resistor, after an
underscore (_thermal). The reader looked for onoise_ and so found no
transistor. The sweep ran at 5 points a decade from 100 Hz, so 50 kHz was not
on its grid and the nearest point stood in. The open-loop gain was the
magnitude at the sweep's lowest frequency, 10 Hz, which lies near the OTA's
dominant pole (about 1 Hz), so it read A0 low by the pole's roll-off.

## Fix

The reader takes both separators (model/blocks.py, with a test on a written
noise table). The noise sweep runs at 10 points a decade from 50 Hz, which
puts 50 kHz on the grid, and its held figure now equals the noise row at
every corner. A0 and GBW come from a one-pole fit of the low band,
1/|A|^2 = 1/A0^2 + f^2/GBW^2, on a sweep that starts at 1 Hz, tested with
two known poles. The loop-gain term fell from 0.009% to below 0.001%, and
the model's gain at tt moved from 31.876 to 31.878 V/V.
