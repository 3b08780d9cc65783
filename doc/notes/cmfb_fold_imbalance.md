# Output common mode below its target from a fold imbalance

## Failure

In the chopped transient the first cut held the output common mode at
1.096 V against 1.142 V (7/11 of AVDD) at tt, 0.981 V against 1.027 V at
ss_cold and 1.218 V against 1.257 V at ff_hot. With +-20 mV at the input the
common mode fell to 1.01 V at tt. The CMFB amplifier was also linear only to
+-0.2 V differential at ss_cold and saturated beyond +-0.3 V.

## Cause

The fold of 6 PMOS units a side (4 of pair current and 2 of cascode branch)
was met by 6 NMOS units on vbn and 2 split units on vcmfb. The NMOS unit
carried 0.73 of a PMOS unit, and the main sinks, at a Vds of 0.36 V against
0.76 V on the vbn diode, delivered 4.3 units rather than 4.5. The split
sinks therefore needed 1.68 uA where a balanced amplifier gives 1.46 uA, and
the loop moved the output common mode until the pairs were that far out of
balance. At ss_cold the pairs ran out of headroom: the output-side sources
follow the outputs, and the PMOS diode loads left x too low.

## Fix

vbn now comes from its own reference in the bias cell: one PMOS unit into a
W=2.5 L=20 unit whose drain is held by a cascode on vbnc at the level of the
sink drains. A vbn unit then carries exactly one PMOS unit and channel-length
modulation cancels. The fold (6 uA of pair and a 1 uA branch) is met by 5
main units and 2 split units, and the CMFB tails are one unit each, so y
carries the 2 units of the split sinks at balance. The CMFB pairs are W=16
L=1 (weak inversion, lower Vgs), the x load is W=32 L=0.5 and the y mirror
W=32 L=2. With the y mirror at L=0.5 a first try balanced the pairs but the
unequal Vsd of MO and MLY moved the loop common mode by 17 mV at ff_hot, so
the mirror was made long again.

The held operating point now puts the output common mode within 2 mV of
vcmo at tt, ss_cold and ff_hot and within 8 mV at every crossing, and the
CMFB sweep from that point stays within 2 mV over +-0.4 V differential at
every corner. The chopped gain runs give the figures in the OTA document.
