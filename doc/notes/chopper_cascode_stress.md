# Gate discharge cascode beyond the supply

## Failure

The boosted gate of each chopper switch was discharged through one cascode,
MGC, with AVDD on its gate, above MGD. In the clocked stress bench, with a
5 ns maximum step, its drain
to source voltage settled at 1.31 V (ss_cold) with the input at mid-rail,
1.97 V at 0.88 of AVDD and 2.15 V with the input at AVDD (ff_cold), and the
turn-on edge reached 1.62 V, 2.34 V and 2.53 V. At ss_cold it exceeded the
1.62 V supply by 0.16 V at 0.72 of AVDD.

The gate sits at the input plus 0.93 AVDD in the on phase, while the source
of a cascode whose gate is at AVDD follows only to AVDD less a threshold. The
cascode therefore took the input plus a threshold less 0.07 AVDD, and more
at the turn-on edge, where the gate rises before the source has charged.

## Fix

A second cascode, MGU, now sits between the gate and MGC, with its gate on
the top plate of the boost capacitor. The top plate is at AVDD in the off
phase and at the gate's own level in the on phase, so MGU passes the
discharge as before and, in the on phase, holds its source one threshold
below the gate. MGC then takes the input less the difference of the two
thresholds. Its drain to source voltage peaks at 1.75 V over the feedback
range and at 1.97 V with the input at AVDD, at the turn-off edge at
ff_hot_rchigh with a 0.1 ns step, and MGU's stays below 1.10 V (chopper
document, section 1). The charge of the new cascode node costs up to 3.5% of
Ron and 3 nA of chopping current at ff_hot.
