# Boost path leaked AVDD in the off state

## Failure

The clkgen_phases bench draws the choppers from their own copy of AVDD. At
ff_hot the two choppers took 151 nA in power-down and 0.16 uA while chopping,
against 1 nA and 9 nA at tt. A DC run of one chopper with both phases off put
37 nA in every switch, from AVDD through MCH to the top plate, through MTR to
the gate and down the MGC and MGD stack. MTR was a pfet_01v8 with Vsg = 0 and
the whole 1.98 V across it, and such a device leaks that much at ff and 85 C.
The feedback chopper is held off in power-down, so this alone would have used
most of the power-down budget.

## Fix

MTR and MPU are now pfet_01v8_hvt of the same size. The choppers then draw
0.48 nA in power-down and 10 nA while chopping at ff_hot, and Ron moved by
less than 2%.
