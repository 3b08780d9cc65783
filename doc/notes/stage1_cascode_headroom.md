# Stage-1 cascodes and sources near triode at the corners

## Failure

With the virtual grounds held at vcmi, the first stage 1 left the NMOS
cascode XMCNP 38 mV above Vdsat at ff_hot (gm/gds 20, against 128 at tt),
and the PMOS sources XMSRP 41 mV at ss_cold. At the crossings the sources
were in triode: -27 mV at ff and 1.62 V (85 C) and -21 mV at ss_cold with
the passives low. One mismatch sample could push either device into triode,
while the offset budget assumes 60 dB of stage-1 gain.

## Cause

The drain of the NMOS cascode is o1p, which the stage-2 gate holds at its
Vgs of 0.60 to 0.71 V, while vbnc put the cascode source at the unit current
times a res_high_po resistor (0.26 V at ss_cold, 0.49 V at ff_hot). The two
levels move apart at ff_hot. On the PMOS side vbpc put the cascode sources at
a resistor drop below AVDD (0.28 V at ss_cold), while the source devices, at
the PMOS unit density with Vsg near 1.35 V, need a Vdsat that grows with
their overdrive, and the W=8 L=2 cascode at 2 uA took 1.25 V of Vsg at
ss_cold.

## Fix

Stage 2 is now W=2 L=2, whose Vgs of 0.77 to 0.86 V at every corner lifts
o1p, so the NMOS cascode keeps 289 mV or more. The vbpc diode MC3 is now a
PMOS of one fifth of the unit W/L (W=1 L=20) at one unit current, with its
source on AVDD and no resistor, so vbpc sits about 2.2 unit overdrives below
AVDD and follows the overdrive of the sources over process, supply and
temperature. The PMOS cascodes are W=16 L=1 at 1 uA, which lowers their Vsg.
A first try with MC3 at W=2 L=35 failed to run: the kit has no pfet_01v8
bin beyond L=20. The sources now keep 94 mV or more at every corner and
crossing; the table is in the OTA document
(`signoff sim benches/curves/ota.toml ota_op --corner CORNER --schematic`).

The tail MT keeps only 41 mV at ss_cold with the passives low and 53 mV at
ff and 1.62 V. Its drain is set by vcmi, which the vgbias replica places,
and is unchanged from the first cut.
