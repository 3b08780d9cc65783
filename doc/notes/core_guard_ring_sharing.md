# Shared guard rings and pad spacing in the core layout

## Failure

The first GDS of the core failed DRC with 141 licon.2 errors, 309 m1.2 and
150 m2.2 errors in the kit's deck, and nwell.2a and hvi.5 errors in Magic.
Neighbouring units shared a guard-ring side even where their widths
differed, so the tap contacts of the two rings did not line up. Where such
neighbours were then spaced apart, their n-wells of one net were 0.04 um
apart. The via pad on each gate contact reached within 0.1 um of the S/D
stripes, the body via pad stopped 0.01 um short of the next ring's metal1,
and two via2 pads of one net on one track were 0.09 um apart. The unused gate
contact of each unit was also below the metal1 minimum area.

## Fix

A ring side is shared only between units of one width, and other neighbours
keep 0.4 um between rings, with their n-wells of one body joined. The gate
via pads lie across the gate, the body pad is joined to the ring metal on
both sides, close via2 pads of one net are bridged on metal2, and both gate
contacts of every unit are grown to 0.36 um by 0.26 um. DRC is clean in both
decks.
