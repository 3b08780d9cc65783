# Unequal wiring of the stage-1 twins

## Failure

The first drawing with mirrored trunks still failed the twin comparison of
tools/coupling.py (`make coupling`). o1p carried 14.8 fF to AVDD against
3.4 fF for o1n, and 5.58 fF to tail and 5.67 fF to c2b against almost
nothing for o1n. After those were fixed, qp and qn read 4.70 fF and 3.71 fF
to AVDD, and qp to o1n 0.13 fF against qn to o1p 1.09 fF.

## Cause

Four separate causes were found, one after the other.

1. The channel code put a net on the first slot that named it, so the
   second and third AVDD or VSS slot of a channel, meant as shields, were
   never drawn. o1p lay next to the one AVDD track that was, and o1n next to
   an empty slot.
2. The bottom track of one channel and the top track of the channel below
   run the full width 1.4 um apart. o1p, at the bottom of its channel, lay
   next to the tail track and the c2b track below it.
3. Every supply drop ran down to the lowest supply track, beside the drops
   of the P nets, which lie deeper in the channel than their twins, so the
   P drops ran longer beside a supply drop than the N drops did.
4. The cascode rows were ABBA, so a P unit did not face its twin across
   the axis, and neither did its drops.

## Fix

Every supply slot of a channel is now drawn, and a supply drop stops on the
supply track nearest its row. Every stage-1 channel is a nested palindrome
with a supply or VSS track at both ends, and the middle shields were removed.
The cascode rows and the switches alternate P and N units, flipped right of
the axis, and the sources stand crossed at the ends of the tail rows. Every
twin term is now within 0.1 fF to a phase and 0.5 fF or 5% to any other net.

The flipped units first broke DRC, because a unit's ring metal1 was closed
only on its body side, which left a gap where two rings meet. The ring
metal1 is now closed at both ends of every unit, and a dummy's gate tie
follows the flip.
