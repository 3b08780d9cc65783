# OTA: stage1, stage2 and cmfb_dda

## 1. Design

The OTA is a chopped two-stage fully differential amplifier. Stage 1 is a
folded cascode with a PMOS input pair (pfet_01v8 W=64 nf=8 L=1.5 per side,
96 um2, 4 uA each at gm/Id near 17) on an 8 uA tail. Its gates sit at vcmi,
so that the tail keeps its saturation margin on a 1.62 V supply. The pair
drains through its own PMOS cascodes, whose gates are at VSS, into the
folding nodes fp and fn. There the pair currents meet the NMOS sinks, each
made of 6 units on vbn (4.5 uA) and 2 units on vcmfb (1.5 uA), 400 um2 per
side with L of 20 um.

Stage 1 chops at both of its low-impedance node pairs. Four NMOS switches
connect the folding nodes to the NMOS cascode sources, straight in c1 and
crossed in c2, so that the pair and sink currents are swapped together. Four
PMOS switches connect the PMOS source devices (2 units on vbp, 2 uA) to the
PMOS cascode sources in the same way. Only the cascodes and stage 2 stay at
baseband, and their mismatch reaches the input divided by the stage-1 gain.
The output of stage 1 is demodulated, so stage 2 sees the signal at baseband.

Stage 2 is an NMOS common-source pair (W=8 nf=2 L=1, 8 uA, gm/Id near 15) on
PMOS loads of 8 units, with 4 pF Miller capacitors (cap_mim_m3_1 44.6 um
square, bottom plate on the output) behind 12 kOhm res_high_po nulling
resistors. With 72 uS of input gm the GBW is about 3 MHz, so the loop at a
feedback factor near 1/34 crosses near 75 kHz with about 90 degrees of margin
into 5 pF.

The common-mode loop senses the outputs in cmfb_dda. Each output meets vcmo
in its own NMOS pair (W=8 nf=2 L=1), whose sources are split over two 0.75 uA
tails and joined by 200 kOhm of res_high_po. The output-side drains share
node x and the vcmo-side drains share node y. The current of y is mirrored
into an NMOS diode of 2 sink units (vcmfb), which drives the split part of
the stage-1 sinks, so that a rising output common mode lowers vcmfb, the sink
current and, through stage 2, the output again.

During reset (rstf high) stage 1 shorts o1p to o1n and stage 2 shorts OUTP to
OUTN, so that neither output is driven to a rail while the loop is open. In
power-down every current source is off through the bias lines, stage 1
parks the stage-2 gates and stage 2 parks the outputs at VSS, and cmfb_dda
parks vcmfb at VSS.

## 2. Ports

The ports of the three cells are given in the following table, in netlist
order.

| Cell     | Ports                                                                      |
|----------|----------------------------------------------------------------------------|
| stage1   | AVDD VSS vgp vgn o1p o1n vbp vbpc vbn vbnc vcmfb c1 c1b c2 c2b rstf pda    |
| stage2   | AVDD VSS o1p o1n outp outn vbp rstf rstfb pda                              |
| cmfb_dda | AVDD VSS outp outn vcmo vcmfb vbn pda                                      |

The OTA subcircuit (spice/ota.spice) adds the common-mode sense inputs senp
and senn, which the core ties to the outputs and the stability bench breaks.

## 3. Loop gain and noise

The stability bench breaks the loop between the outputs and the feedback
chopper with the common-mode sense inputs, and injects a differential and
then a common-mode voltage there. The small-signal decks hold the phases and
the chopper's bootstrapped gates at their charged level (benches/lib). The
results of `signoff sim signoff/mirrorchop.toml stability noise --corner
tt,ss_cold,ff_hot` are given in the following table. Both phases gave the same
figures.

| Corner  | DM unity gain | DM margin | CM unity gain | CM margin | Input noise at 50 kHz |
|---------|---------------|-----------|---------------|-----------|-----------------------|
| tt      | 75 kHz        | 89.8 deg  | 199 kHz       | 77.8 deg  | 41.5 nV/rtHz          |
| ss_cold | 56 kHz        | 90.6 deg  | 53 kHz        | 86.1 deg  | 40.1 nV/rtHz          |
| ff_hot  | 108 kHz       | 90.0 deg  | 265 kHz       | 75.8 deg  | 39.9 nV/rtHz          |

The largest noise contributors at tt, referred to the input, are the fixed
sinks (19.7 nV/rtHz each), the input pair (15.4 each) and the split sinks
(11.8 each), mostly thermal. Lowering the sinks' gm/Id below its present 8.5
is the next step for margin.

## 4. Common-mode amplifier range

The CMFB sweep holds the sensed common mode at vcmo and sweeps the
differential output, and refers the change of vcmfb back to an equivalent
output common-mode error. It was made with `signoff sim
benches/curves/ota.toml dda_sweep --corner CORNER` for tt, ss_cold and
ff_hot, and plotted with `python3 tools/plot_curves.py tt=TT ss_cold=SS
ff_hot=FF --x v-sweep --y error_mv --xlabel "differential output (V)"
--ylabel "common-mode error (mV)" -o doc/img/dda_sweep.png` from the
dda_sweep.txt file of each run.

![CMFB error against differential output](img/dda_sweep.png)

The error stays below 0.3 mV over +-0.4 V at tt and below 1.5 mV at ff_hot.
At ss_cold it is 2.4 mV at +-0.2 V and 18 mV at +-0.4 V, because the pair on
the low side runs out of tail headroom. The plan asks for linear operation
over +-0.2 V per side, so ss_cold is still short of it.

## 5. Offset

The offset bench (30 samples at tt, 50.07% clock duty, bench-driven reset
release) gave |mean| + 3 sigma of 23.9 uV in the CI run of the whole
circuit. The design note on
offset from cascode mismatch through the overlapping internal chopper
describes how the first stage 1 reached 60 uV and what changed.
