# bias start-up lock at ss_cold

## Failure

The first start-up device connected vbp to vbn when the sense node was high,
and the sense pull-up was an always-on hvt PMOS. At ss_cold the operating
point settled with vbp equal to vbn (0.53 V) and 11 nA in the core. The
diode PMOS and the diode NMOS then share the 1.62 V supply in series, and the
start-up device has no voltage across it, so it injects nothing. vbn stayed
below the threshold of the sense NMOS and the start-up never released. The
same pull-up also drew 0.43 uA at tt and 0.73 uA at ff_hot.

## Fix

MS1 now pulls vbp to VSS, which turns both PMOS fully on and drives MN1 well
above its final vbn. The sense pull-up MS3 has its gate on vbn, so it is
strong while vbn is low and starved once the core runs (5 nA at tt, 70 nA at
ff_hot), and MS3A removes it in power-down. The operating point and both
start-up events now reach the intended state at tt, ss_cold and ff_hot.
