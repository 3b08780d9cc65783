# OTA: stage1, stage2 and cmfb_dda

## 1. Design

The OTA is a chopped two-stage fully differential amplifier. Stage 1 is a
folded cascode with a PMOS input pair (pfet_01v8 W=96 nf=12 L=1.5 per side,
144 um2, 6 uA each at gm/Id near 16) on a 12 uA tail of 12 PMOS units. Its
gates sit at vcmi, so that the tail keeps its saturation margin on a 1.62 V
supply, and the pair runs at the current density of the vcmi replica. The
pair drains through its own PMOS cascodes, whose gates are at VSS, into the
folding nodes fp and fn. There the pair currents and the 1 uA cascode branch
meet the NMOS sinks, 5 units on vbn and 2 split units on vcmfb per side
(L=20).

Every NMOS unit (W=2.5 L=20) on vbn carries one PMOS unit current within 2%,
because the bias cell makes vbn from a PMOS unit into a cascoded copy of the
unit (bias document, section 1). The fold of 7 units a side is therefore met
by 5 fixed units and by the 2 units that a balanced CMFB amplifier puts into
the split sinks, so the common-mode loop settles with its pairs balanced.

Stage 1 chops at both of its low-impedance node pairs. Four NMOS switches
connect the folding nodes to the NMOS cascode sources, straight in c1 and
crossed in c2, so that the pair and sink currents are swapped together. Four
PMOS switches connect the PMOS source devices (1 unit on vbp, 1 uA) to the
PMOS cascode sources in the same way. Only the cascodes and stage 2 stay at
baseband, and their mismatch reaches the input divided by the stage-1 gain.
The output of stage 1 is demodulated, so stage 2 sees the signal at baseband.

Stage 2 is an NMOS common-source pair (W=2 L=2, 8 uA, gm of 51 to 71 uS) on
PMOS loads of 8 units, with 4 pF Miller capacitors (cap_mim_m3_1 44.6 um
square, bottom plate on the output) behind 12 kOhm res_high_po nulling
resistors. The narrow device puts the stage-1 outputs at 0.77 to 0.86 V,
which leaves both the NMOS cascode and the sink of stage 1 in saturation at
every corner. With about 95 uS of input gm the loop at a feedback factor near
1/36 crosses near 105 kHz at tt.

The common-mode loop senses the outputs in cmfb_dda. Each output meets vcmo
in its own NMOS pair (W=16 nf=4 L=1, weak inversion), whose sources are split
over two one-unit tails and joined by 200 kOhm of res_high_po. The
output-side drains share node x (load W=32 L=0.5, low Vsg, because those
sources follow the outputs) and the vcmo-side drains share node y (load
W=32 L=2). The current of y is mirrored 1:1 into an NMOS diode of 2 sink
units (vcmfb), which drives the split part of the stage-1 sinks, so that a
rising output common mode lowers vcmfb, the sink current and, through
stage 2, the output again.

During reset (rstf high) stage 1 shorts o1p to o1n and stage 2 shorts OUTP to
OUTN, so that neither output is driven to a rail while the loop is open.

## 2. Ports

The ports of the three cells are given in the following table, in netlist
order.

| Cell     | Ports                                                                      |
|----------|----------------------------------------------------------------------------|
| stage1   | AVDD VSS vgp vgn o1p o1n vbp vbpc vbn vbnc vcmfb c1 c1b c2 c2b rstf pda    |
| stage2   | AVDD VSS o1p o1n outp outn vbp rstf rstfb pda                              |
| cmfb_dda | AVDD VSS outp outn vcmo vcmfb vbn pda pdab                                 |

The OTA subcircuit (spice/ota.spice) adds the common-mode sense inputs senp
and senn, which the core ties to the outputs and the stability bench breaks,
and ends its port list with pda and pdab.

## 3. Devices of stage 1

The devices of stage 1 are listed in the following table. Matched pairs are
separate instances, one per side.

| Device                 | Type      | W (um) | L (um) | nf | Role                              |
|------------------------|-----------|--------|--------|----|-----------------------------------|
| MT                     | pfet_01v8 | 24     | 8      | 12 | tail, 12 units of vbp             |
| M1P, M1N               | pfet_01v8 | 96     | 1.5    | 12 | input pair                        |
| MPCP, MPCN             | pfet_01v8 | 32     | 0.5    | 4  | pair cascodes, gate at VSS        |
| MSKP, MSKN             | nfet_01v8 | 12.5   | 20     | 5  | fixed sinks, 5 units of vbn       |
| MSCP, MSCN             | nfet_01v8 | 5      | 20     | 2  | split sinks on vcmfb              |
| SNP1, SNN1, SNP2, SNN2 | nfet_01v8 | 2      | 0.15   | 1  | folding-node chopper              |
| MCNP, MCNN             | nfet_01v8 | 8      | 2      | 2  | NMOS cascodes on vbnc             |
| MCPP, MCPN             | pfet_01v8 | 16     | 1      | 2  | PMOS cascodes on vbpc             |
| SPP1, SPN1, SPP2, SPN2 | pfet_01v8 | 4      | 0.15   | 1  | cascode-source chopper            |
| MSRP, MSRN             | pfet_01v8 | 2      | 8      | 1  | PMOS sources, 1 unit of vbp       |
| MRS                    | nfet_01v8 | 1      | 0.15   | 1  | reset short of o1p and o1n        |
| MPKP, MPKN             | nfet_01v8 | 0.42   | 0.15   | 1  | park of o1p and o1n               |
| MPKFP, MPKFN           | nfet_01v8 | 0.42   | 0.15   | 1  | park of fp and fn                 |

The pair is 144 um2 per side, above the 60 to 110 um2 of the plan's sizing
rule, and the sinks are 350 um2 per side (250 fixed, 100 split), below its
400 um2. Both follow from the 12-unit tail at the current density of the
vcmi replica. The noise bench, which counts the flicker of every device at
50 kHz, meets the 40 nV/rtHz target at every corner and crossing run.

## 4. Operating point

The operating-point bench holds each virtual ground at vcmi for DC through a
1e12 H inductor, so the levels are those that the pseudo-resistors set in
the chopped circuit, and holds the choppers in phase 1. The following table
gives Vds minus Vdsat in mV and gm/gds of every OTA device, for one side of
each matched pair, at the three corners and the five crossings. It was made
with `signoff sim benches/curves/ota.toml ota_op --corner
tt,ss_cold,ff_hot,ss_hot,ff_cold,ff_low,ss_cold_rclow,ff_hot_rchigh
--schematic` from the ota_op.txt file of each run. The crossings are defined
in benches/curves/corners.toml (ss_hot is ss at 1.62 V and 85 C, ff_cold is
ff at 1.98 V and -40 C, ff_low is ff at 1.62 V and 85 C, and the last two
swap the passives of the extremes).

| Device | tt | ss_cold | ff_hot | ss_hot | ff_cold | ff_low | ss_cold_rclow | ff_hot_rchigh |
|--------|----|---------|--------|--------|---------|--------|---------------|---------------|
| MT   | 277 / 485 | 130 / 134 | 369 / 645 | 148 / 129 | 421 / 1135 | 53 / 28 | 41 / 23 | 549 / 1422 |
| M1P  | 189 / 230 | 131 / 171 | 259 / 277 | 199 / 214 | 166 / 235 | 239 / 256 | 144 / 196 | 215 / 233 |
| MPCP | 543 / 129 | 790 / 169 | 295 / 88 | 410 / 112 | 717 / 149 | 328 / 93 | 765 / 167 | 367 / 99 |
| MSKP | 115 / 88 | 90 / 70 | 149 / 110 | 103 / 71 | 117 / 99 | 124 / 85 | 94 / 67 | 124 / 98 |
| MSCP | 116 / 89 | 93 / 75 | 148 / 109 | 106 / 75 | 116 / 97 | 128 / 90 | 100 / 76 | 123 / 97 |
| MCNP | 407 / 153 | 524 / 153 | 289 / 139 | 371 / 146 | 466 / 154 | 315 / 143 | 527 / 160 | 313 / 136 |
| MCPP | 360 / 234 | 390 / 303 | 311 / 181 | 212 / 159 | 577 / 313 | 178 / 131 | 341 / 287 | 479 / 228 |
| MSRP | 250 / 397 | 146 / 172 | 329 / 522 | 179 / 188 | 272 / 530 | 131 / 93 | 94 / 64 | 344 / 705 |
| M2P  | 917 / 172 | 875 / 182 | 949 / 156 | 772 / 161 | 1076 / 183 | 737 / 143 | 850 / 169 | 1014 / 183 |
| M3P  | 355 / 771 | 372 / 1068 | 323 / 506 | 259 / 396 | 466 / 1311 | 199 / 203 | 315 / 682 | 410 / 947 |
| MA1  | 343 / 115 | 179 / 86 | 488 / 128 | 327 / 110 | 344 / 112 | 319 / 108 | 163 / 81 | 503 / 127 |
| MA2  | 203 / 90 | 75 / 41 | 320 / 110 | 177 / 79 | 225 / 95 | 160 / 73 | 68 / 35 | 338 / 111 |
| MTA1 | 275 / 293 | 210 / 253 | 311 / 288 | 170 / 156 | 387 / 372 | 138 / 100 | 169 / 172 | 404 / 390 |
| MTA2 | 275 / 293 | 208 / 250 | 311 / 288 | 168 / 153 | 389 / 372 | 132 / 94 | 161 / 160 | 403 / 389 |
| MLX  | 842 / 149 | 996 / 175 | 718 / 130 | 729 / 143 | 980 / 160 | 715 / 130 | 1013 / 179 | 691 / 129 |
| MLY  | 965 / 1090 | 1090 / 1283 | 861 / 935 | 863 / 938 | 1082 / 1311 | 857 / 932 | 1102 / 1334 | 839 / 912 |
| MO   | 930 / 1069 | 783 / 1101 | 1047 / 1049 | 742 / 856 | 1124 / 1334 | 709 / 826 | 736 / 1090 | 1145 / 1081 |
| MND  | 564 / 419 | 630 / 425 | 510 / 389 | 527 / 422 | 610 / 417 | 506 / 396 | 640 / 417 | 495 / 422 |

Every device keeps at least 90 mV above Vdsat except the tail MT at
ss_cold with the passives low (41 mV) and at ff with 1.62 V (53 mV), and the
vcmo-side CMFB devices MA2 and MB2 (68 mV). The tail's drain is set by vcmi,
which the vgbias replica places, and has not moved from the first cut. The
PMOS sources were in triode at those two crossings before the vbpc branch
was changed (design note on the stage-1 cascode headroom). The output common
mode of this operating point is within 2 mV of vcmo at tt, ss_cold and
ff_hot and within 11 mV at every crossing.

## 5. Loop gain and noise

The stability bench breaks the loop between the outputs and the feedback
chopper with the common-mode sense inputs, and injects a differential and
then a common-mode voltage there. The small-signal decks hold the phases and
the chopper's bootstrapped gates at their charged level (benches/lib). The
results of `signoff sim signoff/mirrorchop.toml stability noise --corner
tt,ss_cold,ff_hot`, of the noise bench at ss_cold with `--at temp=85`, and of
`signoff sim benches/curves/loop.toml stability noise --corner CROSSING`, all
with the core as a schematic while stage 1 was resized, are
given in the following table. Both phases gave the same figures.

| Corner        | DM unity gain | DM margin | CM unity gain | CM margin | Input noise at 50 kHz |
|---------------|---------------|-----------|---------------|-----------|-----------------------|
| tt            | 105 kHz       | 87.8 deg  | 171 kHz       | 71.6 deg  | 31.2 nV/rtHz          |
| ss_cold       | 76 kHz        | 87.0 deg  | 147 kHz       | 71.2 deg  | 30.6 nV/rtHz          |
| ff_hot        | 155 kHz       | 85.2 deg  | 278 kHz       | 66.1 deg  | 30.3 nV/rtHz          |
| ss_hot        | 81 kHz        | 86.7 deg  | 161 kHz       | 70.3 deg  | 36.4 nV/rtHz          |
| ff_cold       | 151 kHz       | 85.8 deg  | 279 kHz       | 67.1 deg  | 25.0 nV/rtHz          |
| ff_low        | 142 kHz       | 85.4 deg  | 261 kHz       | 65.2 deg  | 31.3 nV/rtHz          |
| ss_cold_rclow | 139 kHz       | 85.7 deg  | 223 kHz       | 66.9 deg  | 25.7 nV/rtHz          |
| ff_hot_rchigh | 78 kHz        | 87.0 deg  | 158 kHz       | 72.1 deg  | 37.6 nV/rtHz          |

The small-signal decks hold the virtual grounds at vcmi for DC
(benches/lib). Without that hold, at ff_cold the stability deck found an
operating point with OUTP at 1.61 V and OUTN at 0.84 V and margins of a
railed output (110.9 and 86.9 deg). The ff_cold row above is from the deck
with the hold (crossings document). The supply current of the macro is 42.6 uA at tt
(`signoff sim signoff/mirrorchop.toml current --corner tt`). The largest
noise contributors at ss_hot, referred to the input, are the input pair
(15.8 nV/rtHz each), the fixed sinks (15.2 each) and the split sinks
(10.0 each).

The sign-off figures, with the core extracted and the present clock
generator, are in the results table of the README, and the crossings with
the final netlists are in the crossings document.

## 6. Common-mode amplifier and input range

The CMFB sweep starts from the loop's own common mode: the held signal path
gives the output common mode and the folding-node level, and a copy of the
amplifier with the split sinks as its load is swept about that point. The
change of vcmfb is referred back to an equivalent output common-mode error.
The curves were made with `signoff sim benches/curves/ota.toml dda_sweep
--corner CORNER` and plotted with `python3 tools/plot_curves.py tt=TT
ss_cold=SS ff_hot=FF --x v-sweep --y error_mv --xlabel "differential output
(V)" --ylabel "common-mode error (mV)" -o doc/img/dda_sweep.png` from the
dda_sweep.txt file of each run.

![CMFB error against differential output](img/dda_sweep.png)

The error at +-0.4 V and +-0.6 V differential (0.2 V and 0.3 V a side), and
the loop's common mode that each sweep starts from, are given in the
following table.

| Corner        | Loop common mode | vcmo    | Error at +-0.4 V | Error at +-0.6 V |
|---------------|------------------|---------|------------------|------------------|
| tt            | 1.1411 V         | 1.1420 V | 0.97 mV         | 1.98 mV          |
| ss_cold       | 1.0286 V         | 1.0269 V | -0.14 mV        | -5.38 mV         |
| ff_hot        | 1.2552 V         | 1.2565 V | 0.95 mV         | 2.11 mV          |
| ss_hot        | 1.0290 V         | 1.0270 V | 1.31 mV         | 4.10 mV          |
| ff_cold       | 1.2538 V         | 1.2567 V | 1.02 mV         | 2.10 mV          |
| ff_low        | 1.0336 V         | 1.0269 V | 1.47 mV         | 5.03 mV          |
| ss_cold_rclow | 1.0363 V         | 1.0255 V | -1.70 mV        | -12.75 mV        |
| ff_hot_rchigh | 1.2563 V         | 1.2574 V | 0.89 mV         | 1.77 mV          |

The amplifier is linear over +-0.2 V a side at every corner and crossing
run, within 1.7 mV of common-mode error.

The linear input range of the whole amplifier is +-15 mV at the bridge
(+-0.48 V differential at the output). The gain deck takes the bridge step as
a parameter (`signoff sim signoff/mirrorchop.toml gain --corner
tt,ss_cold,ff_hot --at imbalance=0.015`), and prints the averaged output
common mode of both windows against 7/11 of AVDD. The results at the ends of
the range and beyond, run on an earlier design and not repeated, are given
in the following table.

| Bridge step | Corner  | Gain (V/V) | Common mode, + window | Common mode, - window |
|-------------|---------|------------|-----------------------|-----------------------|
| +-5 mV      | tt      | 31.871     | -4.5 mV               | -4.5 mV               |
| +-5 mV      | ss_cold | 31.854     | -2.4 mV               | -2.4 mV               |
| +-5 mV      | ff_hot  | 31.886     | -5.0 mV               | -5.0 mV               |
| +-15 mV     | tt      | 31.872     | -5.9 mV               | -5.9 mV               |
| +-15 mV     | ss_cold | 31.853     | 0.1 mV                | 0.1 mV                |
| +-15 mV     | ff_hot  | 31.865     | -6.3 mV               | -6.3 mV               |
| +-20 mV     | tt      | 31.835     | -7.7 mV               | -7.7 mV               |
| +-20 mV     | ss_cold | 31.854     | 35.3 mV               | 35.1 mV               |
| +-20 mV     | ff_hot  | 31.922     | -7.7 mV               | -7.9 mV               |

At +-15 mV the gain stays within 0.1% of its +-5 mV value at every corner, and
the common mode within 7 mV of 7/11 of AVDD at tt and ff_hot, against the 1%
and 25 mV that the range is held to. At ss_cold the common mode falls more
than 7 mV below 7/11 of AVDD on the present design. About 4 mV of the
common-mode figure is the vcmo divider itself, which sits that far below 7/11
of AVDD. At +-20 mV the common mode at ss_cold moves 35 mV, so +-15 mV is
given as the range. The CMFB amplifier alone stays within 6 mV up to +-0.3 V a
side at ss_cold (section above), so the cause at +-20 mV lies elsewhere in the
output stage and has not been traced.

## 7. Power-down

In power-down every current source is off through the bias lines, and every
node that those parks would leave floating has a park of its own on pda or
pdab. Stage 1 parks the stage-2 gates, the folding nodes fp and fn, the PMOS
source nodes up and un and the PMOS cascode sources qp and qn at VSS, stage 2
parks the outputs at VSS, and cmfb_dda parks vcmfb and the sources of its two
pairs at VSS and its diode gates x and y at AVDD. The bias cell parks the
resistor top rtop, the reference node nref and the cascode resistor node cn
at VSS, and a 55 fF MIM capacitor holds the start-up sense node sup against
the charge of its pull-up's channel at enable. Without these, up, un, qp and
qn rested 0.15 V to 0.18 V above a 1.62 V supply and 0.07 V to 0.09 V above
1.98 V, rtop rested at -0.28 V and the pair sources at -0.13 V, because the
bias parks moved them through the gate capacitance of the devices around
them.

The powerdown bench starts in power-down with the clock running, releases PD
at 70.1 us, enters power-down again at 250.1 us while the loop chops, and
releases it at 290.1 us. It measures the supply current in the first
power-down, the second wake-up as the wake bench does, and the level of 45
nodes of the OTA, the bias and vgbias against both rails, at rest over the
last 20 us of the second power-down and over the whole record from 20 us.
The chopper's boosted nodes sit above AVDD by design and are judged terminal
by terminal in the chopper document. The rows powerdown_second_wake,
powerdown_rest_vss and powerdown_rest_avdd hold the second wake-up within
250 us and every node at rest within 20 mV of its rails. The results of
`signoff sim signoff/mirrorchop.toml powerdown --corner
tt,ss_cold,ff_hot,ff_hot_rchigh` are given in the following table.

| Figure                         | tt       | ss_cold  | ff_hot   | ff_hot_rchigh | Unit |
|--------------------------------|----------|----------|----------|---------------|------|
| powerdown.avdd_na              | 0.435    | 0.319    | 3.583    | 3.583         | nA   |
| powerdown.settle_us            | 142.7    | 144.2    | 141.5    | 144.4         | us   |
| powerdown.rest_low_mv          | -0.004   | -0.005   | -0.006   | -0.006        | mV   |
| powerdown.rest_headroom_mv     | 0.00002  | 0.00002  | 0.00004  | 0.00004       | mV   |
| powerdown.lowest_mv            | -256.8   | -206.7   | -326.4   | -360.5        | mV   |
| powerdown.headroom_mv          | -131.5   | -91.3    | -167.3   | -166.9        | mV   |

The edges of PD still carry some nodes past a rail for a short time, as
given in the following table, as the largest excursion over the four corners
and its duration beyond 50 mV. No junction is forward biased by more than
0.33 V, and only for tens of nanoseconds. zp and zn join the nulling
resistor and the Miller capacitor and have no junction.

| Node            | Excursion                | When                    | Largest, duration          |
|-----------------|--------------------------|-------------------------|----------------------------|
| stage2 zp, zn   | below VSS                | entry, outputs parked   | 361 mV, 228 ns (ff_hot_rchigh) |
| bias sup        | below VSS                | enable                  | 326 mV, 58 ns (ff_hot)     |
| bias rtop, rbot | below VSS                | entry                   | 204 mV, 11 ns              |
| vbpc            | above AVDD               | enable                  | 167 mV, 0.85 us (ff_hot)   |
| stage1 up, un   | below VSS                | enable                  | 127 mV, 84 ns (ff_hot)     |
| cmfb x          | above AVDD               | enable                  | 124 mV, 0.78 us (ff_hot)   |
| stage1 fp, fn, sp, sn | below VSS          | entry                   | 74 mV, 7 ns                |
| bias cn, nref   | below VSS                | entry                   | 78 mV, 1 ns                |
| vbnc            | below VSS                | enable                  | 67 mV, 66 ns               |

## 8. Offset

With this stage 1, the core as a schematic and the first clock generator,
the offset bench (30 samples at tt, 50.07% clock duty, bench-driven reset
release) gave a mean of -0.9 uV and a sigma of 9.2 uV, so |mean| + 3 sigma
was 28.5 uV (`signoff sim signoff/mirrorchop.toml offset --corner tt
--samples 30`), against 23.9 uV with the first stage 1. The offset rows of
the sign-off, at tt, ss_cold and ff_hot with the core extracted and the
present clock generator, are in the results table of the README. The design
notes on offset from cascode mismatch through the overlapping internal
chopper and on the cold-corner offset describe the mechanisms.

## 9. Rows over the bias spread

The unit current of the bias moves from -34% to +51% around tt and was not
narrowed. Instead, the rows that the OTA sets are shown at both extremes and
at the crossings in the following table, run on an earlier design and not
repeated, against the specification's limits and the design targets (noise 40
nV/rtHz, margins 60 deg). The gain is the +-5 mV run of the gain deck
(`signoff sim signoff/mirrorchop.toml gain --corner tt,ss_cold,ff_hot` and
`signoff sim benches/curves/loop.toml gain --corner CROSSING`), and the other
columns come from the runs of section 5.

| Corner        | Gain (V/V) | Noise (nV/rtHz) | DM margin | CM margin | Output common mode against 7/11 AVDD |
|---------------|------------|-----------------|-----------|-----------|--------------------------------------|
| tt            | 31.871     | 31.2            | 87.8 deg  | 71.6 deg  | -4.5 mV                              |
| ss_cold       | 31.854     | 30.6            | 87.0 deg  | 71.2 deg  | -2.4 mV                              |
| ff_hot        | 31.886     | 30.3            | 85.2 deg  | 66.1 deg  | -5.0 mV                              |
| ss_hot        | 31.837     | 36.4            | 86.7 deg  | 70.3 deg  | -2.1 mV                              |
| ff_cold       | 31.896     | 25.6            | 85.8 deg  | 66.9 deg  | -6.3 mV                              |
| ff_low        | 31.881     | 31.3            | 85.4 deg  | 65.2 deg  | 2.5 mV                               |
| ss_cold_rclow | 31.887     | 25.7            | 85.7 deg  | 66.9 deg  | 5.5 mV                               |
| ff_hot_rchigh | 31.852     | 37.6            | 87.0 deg  | 72.1 deg  | -3.8 mV                              |

The wake bench was run at the three corners only (142.8,
150.6 and 141.4 us at tt, ss_cold and ff_hot, `signoff sim
signoff/mirrorchop.toml wake --corner tt,ss_cold,ff_hot`), and not at the
crossings.
