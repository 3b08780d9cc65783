# Asymmetric virtual-ground coupling of the input pair

## Failure

The first extraction of the drawn core gave vgn 0.175 fF to dp but vgp only
0.01 fF to dn, and vgp 0.56 fF more to VSS than vgn. The source and drain
tracks of the two pair rows were ordered by first use, which differs between
the rows because their patterns are complements, and the vgp tracks were
0.8 um longer than the vgn tracks.

## Fix

The S/D tracks of the lower row are given in the mirror order of the upper
row with dp and dn exchanged, and the vgp and vgn tracks have equal spans.
The cross terms are now 0.0106 fF and 0.0100 fF, and vgp and vgn are within
0.01 fF of each other to tail and to their own drains.
