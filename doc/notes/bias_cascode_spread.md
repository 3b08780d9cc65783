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

Not fixed in this cut. The current sources stay in saturation at ss_cold
(0.28 V against a Vdsat of about 0.2 V for the PMOS unit, 0.25 V against
about 0.15 V for the NMOS unit). A wider PMOS cascode in stage 1 (W=8 L=1 or
more) would raise vbpc at ss_cold by about 0.1 V, and the replica MC3 would
follow it at the same current density.
