# Boost capacitor too small for the drawn chopper

## Failure

With the 7 um x 7 um boost capacitor of chopper_tg, a clocked copy of the Ron
deck on the extracted core read 1.05 kOhm for switch 1 of both choppers at
ss_cold_rclow with the input at 0.86 AVDD, and 1.06 kOhm at AVDD, against the
1 kOhm that every corner and crossing must meet. Switch 2 read 1.09 kOhm and
1.10 kOhm at the same levels. The schematic read at most 0.60 kOhm there.

## Cause

The boost charge is shared with the 9.2 fF to 10.2 fF of wiring on each drawn
boosted gate. With cap low the 102 fF capacitor falls to about 88 fF, so the
share lost to the wiring is largest at ss_cold_rclow, where the cold slow
NMOS needs the most overdrive. A copy of the schematic with 10 fF on each
gate and 5 fF on each top plate read 1.12 kOhm at AVDD at that crossing.

## Fix

The boost capacitor is now 8 um x 8 um (133 fF at typical, 115 fF with cap
low). The same schematic copy was run with sides of 7 um, 8 um and 8.5 um
at every corner and crossing, and with 7.5 um at ss_cold_rclow alone. The
worst Ron over the levels of the clocked deck is given in the following
table (kOhm).

| Side   | ss_cold_rclow | ss_hot |
|--------|---------------|--------|
| 7 um   | 1.12          | 1.00   |
| 7.5 um | 0.92          |        |
| 8 um   | 0.83          | 0.92   |
| 8.5 um | 0.77          | 0.89   |

Beyond 8 um the gain at ss_hot is small, because there the threshold and
mobility set Ron rather than the boost, while the edge voltage of MGC and the
charge drawn from AVDD keep growing. The tile width is set by the NMOS row, so only the capacitor row of
each chopper grows, by 1 um.
