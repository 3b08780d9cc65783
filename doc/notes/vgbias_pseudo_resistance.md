# vgbias pseudo-resistance too high for the leakage

## Failure

The first pseudo-resistors were diode-connected pfet_01v8 of W=0.42 L=1, and
each reset switch (W=0.84) had a half-size dummy on rstvb. The switch and
dummy drain junctions leaked about 1 pA to VSS at ff_hot. With the dummies
removed and the switch cut to W=0.42, the resistance was still 1.2e14 Ohm at
tt and 3e11 Ohm at ff_hot, and the floating virtual ground settled 90 mV (tt)
and 107 mV (ff_hot) below vcmi, against the 50 mV limit at ff_hot.

The first measurement of the resistance also failed. A DC step through a
source at vcmi gave random values and signs, because currents of 1e-13 A
were below the default abstol. The bench now reads the resistance from a
0.1 Hz AC signal and the offset from the floating node, with gmin and abstol
set to 1e-18.

## Fix

The dummies stay out, and L was cut to 0.3 um. This gives 2.3e10 Ohm at
ff_hot and 7.9e12 Ohm at tt, with the offset at 6.4 mV (ff_hot) and 5.1 mV
(tt).
