# Offset from the wiring of the chopper ports

## Failure

The offset bench, run without mismatch on the extracted core, read -10.7 uV
at tt, against 0.000005 uV on the schematic. The port trunks of both choppers
stood at the left edge of the cell, so INN's tracks ran across the whole
chopper and INP's over its left half only. cip carried 44.8 fF and cin
34.0 fF, and the phases coupled unequally to the two plates (ip2b 0.30 fF to
cip and 1.53 fF to cin). Moving the trunks to the chopper's axis as single
columns balanced INP and INN but not the plates (cip 21.4 fF, cin 26.5 fF)
and gave -25.1 uV.

## Fix

Every net used on both sides of a chopper (the four phases, ya and yb) is now
drawn as two halves with a trunk on each side of the axis, joined on a bridge
track below the rows, and each track of the right half takes the track of its
mirror partner on the left. The bridges of ya and yb both lie beside that of
p2b. cip and cin now carry 30.7 fF and 30.5 fF, the largest phase coupling is
ip2b with 2.85 fF to cip and 2.84 fF to cin, and the extracted offset without
mismatch is -0.87 uV at tt.
