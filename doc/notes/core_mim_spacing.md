# Boost capacitor spacing in the core layout

## Failure

Magic reported capm.11 (MiM cap to unrelated metal3 below 1.34 um) and the
kit's deck capm.2b_a (bottom plate to metal3 below 1.2 um) at every boost
capacitor. The via stack that brings the top plate down to metal2 had its
metal3 pad 0.45 um below the bottom plate.

## Fix

The metal4 strap of the top plate now runs 1.5 um below the plate before it
drops to metal3, and the capacitor row leaves room for it above its channel.
The strap, its pads and the bottom-plate drop are placed from the lower edge
and the right edge of the capacitor, so that the clearances hold when the
capacitor is resized.
