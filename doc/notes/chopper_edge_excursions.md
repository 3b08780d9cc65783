# Edge excursions of the chopper switch

## Failure

With the two-cascode stack, every gate, drain and source pair of the switch
settles within the supply, but at the fast corners some pairs pass 1.98 V at
the switching edges. The largest, 2.038 V at ff_hot_rchigh in the stress
sweep with a 5 ns maximum step (2.033 V at 0.1 ns), is on MCH, MTR and MGU
at the turn-on edge. MPE empties pgate onto the bottom plate while
MBD is turning off, the bottom plate rises by up to 59 mV, and the top plate
follows it above AVDD while the gate is still at VSS.

## Attempt

MBD was widened from 0.42 um to 0.84 um so that it would sink more of the
pgate charge before it turns off. At ff_hot_rchigh, ff_cold and ff_hot with
the input at 0, 0.5 and 0.56 of AVDD (5 ns step) the top-plate excursion
fell from 58 mV to 33 mV, but the stronger pull on the bottom plate carried pgate
further below VSS, and MPU's drain to source voltage rose from 2.008 V to
2.030 V. No pair came within 1.98 V at every edge, so MBD stays at 0.42 um.

## Status

The excursions are capacitive kicks of pgate, the bottom plate and the top
plate at the edges, a few tens of millivolts for less than a nanosecond.
They are listed in the chopper document (section 1) and have not been judged
against a rating.
