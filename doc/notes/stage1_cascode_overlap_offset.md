# Offset from cascode mismatch through the overlapping internal chopper

## Failure

The first stage 1 had NMOS and PMOS cascodes of W=4 L=1 and no cascode on the
input pair. The offset bench gave |mean| + 3 sigma of 60.3 uV over 30
samples at tt (sigma 19.3 uV), against 50 uV. A deliberate 1 mV DC offset at
the OTA input left only 0.4 uV at the output, so the input pair, sinks and
sources were well chopped. A 10% width mismatch of one NMOS cascode alone gave
32.8 uV, and a recording of the virtual grounds showed a chopped square wave of
+-23 uV, the signature of an offset at baseband inside the OTA.

The cascode mismatch puts the two cascode sources a few mV apart. The
internal chopper makes before it breaks, so for about 4 ns at every edge all
four folding-node switches conduct and short the two cascode sources. That
current always flows the same way, so it is a DC differential current into the
stage-1 outputs that no chopper removes.

## Fix

The NMOS and PMOS cascodes are now W=8 L=2 (the same W/L as the bias replicas,
four times the area), which halves their threshold mismatch, and the input
pair has its own PMOS cascodes with the gate at VSS, which hold the pair drains
still. The offset bench then gave 30.8 uV (sigma 10.0 uV) over the same 30
samples. The two changes do not share the credit equally. The runs below,
like the width test above, used scratch copies of the offset deck at tt with
a netlist edited by hand, which are not kept. With one NMOS
cascode made 10% wide in the new stage 1 and no other mismatch, the offset was
25.6 uV, and 35.8 uV with the pair cascodes removed, so the pair cascodes take
off about a third and the rest of that case still flows through the overlap.
A shorter overlap of c1 and c2 would remove the mechanism itself and is left
for the mismatch work.
