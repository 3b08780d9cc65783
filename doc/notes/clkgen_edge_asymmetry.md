# Unequal chop edges from the drawn input chopper

## Failure

With both choppers breaking on one non-overlap, the virtual grounds fell by
109 mV at the phase-1 to phase-2 edge at ss_cold and rose by 33 mV at the
other edge (clkgen document, section 5). After the feedback chopper was
made to break only once the input chopper had made again, both edges were
much smaller but still not alike. At ss_cold the phase-2 to phase-1 edge held
the virtual grounds 20 mV high for the whole non-overlap of the input
chopper, while the phase-1 to phase-2 edge left them within 3 mV during it
and dipped by 17 mV for about 5 ns at the make.

With the old clock at tt the drawn core fell by 149 mV and 28 mV at the
two edges, and a scratch copy of the bench on the schematic of the core
(the configuration without the layout key) by 106 mV and 119 mV, so the
difference comes from the drawn core. In its extraction ip2b couples 2.85 fF to cip and 2.84 fF to cin, and
ip1b only 0.46 fF and 0.52 fF, because the bridges of ya and yb lie beside
that of p2b (design note on the offset from the wiring of the chopper
ports). The feedback chopper's fp2b and fp1b repeat
the same figures on cfp and cfn. ip2b rises as phase 2 breaks, which puts
about +4.6 fC on each floating plate at ss_cold, and falls just before
phase 2 makes.

## Fix

No timing of clkgen removes it, because the complement must rise to break
the switch and fall before the phase rises to make it (clkgen document,
section 1). With the new order the coupling of fp2b no longer reaches the
virtual grounds, since Cin holds them to the bridge while the feedback
chopper is open, and the shorter non-overlap cuts the time over which the
input chopper's share acts. Equal edges need ip1b and ip2b (and fp1b and
fp2b) to couple alike to the plates in the core's layout, which is a change
to the drawn core and was not made here.
