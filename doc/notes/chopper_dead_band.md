# Plain transmission gate dead band at ss_cold

## Failure

A plain CMOS gate of the chopper size (W=2, L=0.15) was measured over its
common mode with the chopper_ron bench. At ss_cold it reads 690 kOhm at
AVDD/2 with bodies at the rails and 31 kOhm with bodies tied to the driven
side, against a limit of 1 kOhm for the input chopper.

The cause is that the threshold voltages at ss and -40 C add to more than the
1.62 V supply, so near mid-rail neither device has any overdrive. Tying the
bodies removes the body effect but leaves the NMOS with a Vgs of only 0.81 V.

## Fix

The NMOS gate is now bootstrapped to a constant Vgs of about 0.93 AVDD with
its body tied to the driven side. Ron is 0.49 kOhm at ss_cold and at most
0.50 kOhm over 0 V to AVDD at every corner run.
