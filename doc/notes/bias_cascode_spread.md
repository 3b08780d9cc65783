# bias cascode levels outside the +-0.1 V band

## Failure

The drop across the stage-1 current sources, set through vbpc and vbnc, is
meant to be 0.45 V (PMOS) and 0.35 V (NMOS) within +-0.1 V. The first cut
gives 0.44 V and 0.35 V at tt, but 0.28 V and 0.25 V at ss_cold and 0.60 V
and 0.48 V at ff_hot. Both drops are the unit current times a res_high_po
resistor, and the unit current of the beta multiplier itself moves by -34%
and +51%. A self-biased (Sooch) triode device in place of the resistor was
also tried and spread as much, because it follows the cascode overdrive.

At ss_cold vbpc is 0.095 V. The W=4 L=1 PMOS cascode needs about 1.2 V of Vsg
there, so the vbpc sink MC4 is near the edge of saturation.

## Status

The unit current of the beta multiplier still spreads by -34% and +51%, and
its spread was not narrowed. The cascode levels now follow what they bias
instead of a resistor drop. vbpc comes from a PMOS of one fifth of the unit
W/L at one unit current, so the PMOS sources sit about 2.2 unit overdrives
below AVDD and keep 94 mV or more above Vdsat at every corner and crossing.
vbnc keeps its resistor, because the sink Vdsat grows with the unit current
times the resistor, and the NMOS cascode drain is lifted by stage 2 instead.
The margin of every OTA device and of every row of the specification is
shown at both extremes and at the crossings in the OTA document.
