# Input-chopper offset not set by the net charge per edge

## Failure

The first model of the input-chopper offset took the net differential charge
dq that each edge returns to the bridge and converted it as 2 dq fch (Rarm +
Ron), with 3.04 kOhm for the 2.5 kOhm arm and the switch. Over 30 mismatch
samples at tt it gave a sigma of 0.22 uV, against 1.35 uV for the offset of
the demodulated Cin plates of the same runs.

## Cause

During the 30 ns non-overlap both switches of a plate are off, so the charge
q_off of the switch that has just opened stays on the plate, and the plate
sits at q_off/Cin away from the bridge until the next switch closes. That
area, q_off tnov/Cin, is worth an extra 4.7 kOhm at tt and does not depend on
the charge that the closing switch then takes back. The net charge dq = q_off
- q_on is the difference of two similar charges, and it misses the larger
term.

## Fix

The offset is taken directly as the period average of the demodulated
differential plate voltage, with the virtual grounds held at vcmi, and the
charge per edge is given beside it for reference only (recorded runs
document, section 4).
