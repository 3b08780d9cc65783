# Virtual grounds of the small-signal decks at a gmin level

## Failure

The noise and stability decks drive the signal path with held phases and
take an operating point. The virtual grounds vgp and vgn have no DC path but
the pseudo-resistors of vgbias, which measure tera-ohms, so gmin set their
level. At ss_cold vgp sat at 0.048 V against the 0.144 V of the chopped
transient, and the whole OTA was biased at a false point: the output common
mode read 1.142 V against the transient's 0.981 V and the DDA input device had
41 mV of Vds against 149 mV. The common-mode margin reported there, 86.1
degrees with its crossover at 53 kHz, belonged to that false point.

## Fix

The decks include benches/lib/held_vg.spice, which ties each virtual ground to
vcmi through 1e12 H. The inductor fixes the DC level where the reset switch
leaves it and is open at every analysis frequency. With it the common-mode
margin at ss_cold is 78.9 degrees with its crossover at 150 kHz
(`signoff sim signoff/mirrorchop.toml stability --corner ss_cold`, before the
core was drawn), and the noise is 41.3, 39.4 and 39.9 nV/rtHz at tt, ss_cold
and ff_hot (`signoff sim signoff/mirrorchop.toml noise --corner CORNER`).
