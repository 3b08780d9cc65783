# Drain of the virtual-ground charge slower than its RC

## Failure

The first cut of the settled-ripple deck put 8.3 MOhm from each virtual
ground to vcmi, for an RC of 60 us with the 7.2 pF of the node, and ran one
mismatch sample at ff_hot to 470 us. The ripple had not settled by the end.
It grew from 62 to 136 mV peak to peak between 90 and 470 us, by 8.3 mV in
the first period and 3.0 mV in the last, and the period average of vgp - vgn
fell from 325 to 106 uV. Both followed one exponential of about 320 us.

## Cause

The loop holds vgp - vgn at minus the stage-1 offset Vos in each half period,
so the resistors see Vos at DC only through the settling of each edge. After
an edge the output steps by twice the ripple amplitude A and the virtual
grounds return with the loop's time constant tau, so each edge leaves an area
of about 2 A tau Cf/Ctot against the held level. The drain stops when that
area cancels Vos over the period, at A = Vos 2 pi GBW T/4 with GBW = Ctot/(2 pi
tau Cf), and the amplitude approaches it with R Ctot T/(4 tau), not R Ctot.
With tau near 1 us at ff_hot that is five times the RC.

## Fix

The deck drains through 1.5 MOhm, whose mode time constant is about 60 us,
and averages from 370 us, five time constants after the release. The ripple
of the first two and the last two averaged periods then agrees within
0.33% in every sample.
The resistor costs 0.24% of gain at ff_hot, which the nominal run of the deck
measures and which is taken off the settled gain (recorded runs document,
section 5).
