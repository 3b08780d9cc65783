# Split sources and sinks in other model bins

## Failure

To draw them common-centroid, MSRP and MSRN were split into two fingers of
1 um (W=2 L=8 in total) and MSKP and MSKN into two fingers of 6.25 um
(W=12.5 L=20), with nf=2 in the stage-1 sheet. The offset bench then gave
|mean| + 3 sigma of 56.9 uV over 30 samples at tt (sigma 18.6 uV), against
50 uV, by `signoff sim signoff/mirrorchop.toml offset --corner tt --samples
30 --seed 4242 -j 2` on that drawing. The previous drawing gave 38.4 uV
(sigma 12.4 uV) over 10 samples of the same seed.

## Cause

The kit bins each finger on its own width, and its bins do not join. In a
plain ngspice deck at tt with the run's model headers, not kept, two 1 um
fingers at L=8 carried 0.315 uA where one 2 um finger carried 0.213 uA at
the same 1.15 V of Vsg, 48% more, and two 6.25 um fingers at L=20 carried
3.81 uA where five 2.5 um fingers carried 3.41 uA at 0.75 V, 12% more. The
bias block's replicas are fingers of 2 um and 2.5 um, so the split devices
no longer mirrored them, and the sources and sinks ran at other currents
and output conductances. The offset of the cascodes' mismatch scales with
that conductance (offset at the cold corner).

## Fix

The sources and sinks keep the replicas' fingers: MSRP and MSRN one 2 um
unit each, side by side in the middle of the lower tail row among the tail's
own units, and MSKP and MSKN five 2.5 um units each. The sinks and split
sinks stand in one row of fourteen turned units, in which the split sinks
are common-centroid and the sink centroids lie 0.2 of a pitch (1 um) apart.
A common-centroid pair of one-unit sources would need fingers from another
bin.
