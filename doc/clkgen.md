# clkgen

## 1. Design

clkgen makes every chopper phase and the two reset releases from CHOP_CLK
(clk), chop_en and rst, which arrive at DVDD levels from the sequencer. All
outputs swing from VSS to AVDD, and every output has an exact complement (xb
is not x), driven by an inverter from x.

The first gate that sees clk is a NOR with enb, so clk_g is held high while
chop_en is low and no node behind it toggles. clk high is phase 1. Two
cross-coupled NOR pairs split clk_g into phases. The pair for the input
chopper (ph1, ph2) breaks before it makes, with a delay stage of an L=3 NMOS
discharging 102 fF in each feedback path. The pair for the internal choppers
of stage 1 (c1, c2) makes before it breaks, with two L=0.5 inverters in each
feedback path, because those switches carry bias currents. The overlap is
kept short, because during it the four folding-node switches short the two
NMOS cascode sources. Minimum inverters were too short: one mismatch sample
at tt then no longer settled after the reset release.

The feedback chopper has its own break-before-make pair (fph1, fph2) with the
same delay stages, and it is switched by the input chopper rather than by
clk. Its inputs are made1 = ph1 AND ip1 and made2 = ph2 AND ip2, so the
feedback chopper breaks only after the input chopper has made on the new
phase, and the plates of Cin and Cf never float together. While the input
chopper is open, Cf holds the virtual grounds to the outputs, and while the
feedback chopper is open, Cin holds them to the bridge. With both plates
floating, as in the earlier clkgen, the plates and the virtual ground formed
one island that the switches' turn-off charge moved, and the tail of the
input pair dragged it further through the pair's gate capacitance
(section 5). ip1 and ip2 are both high in reset, and the AND with ph1 and ph2
keeps the two inputs of the pair from being high together.

The input chopper goes first. From its make to the make of the feedback
chopper, the input chopper and stage 1 are in the new phase and the feedback
chopper in the old one, so the output moves outward by about 2 Vin times
the OTA's unity-gain frequency times that interval, which raises the gain
slightly. The reverse order would lower it by the same amount, and the gain
is below 32 V/V at ss_cold.

Each phase of the input and feedback choppers and its complement leave
through their own cross-coupled NOR pair, so that the complement (ip1b) falls
before the phase (ip1) rises and rises only after the phase has fallen. In
chopper_tg the complement drives the bottom-plate discharge device and the
gate discharge, and the phase starts the boost. With the two in this order
the boost never starts against a conducting discharge device, whose
threshold mismatch would otherwise set the charge that every edge leaves on
the Cin plates.

A set-dominant latch (rst_hold) holds the reset state. rst sets it at once,
and it clears only when ph1 is high and the release has passed its own delay
stage (rst_b_dly). rstv follows rst within a few gate delays, while rstf, the
end of the both-on state of the input chopper and the start of the feedback
chopper all follow the latch, so that the virtual grounds are released at
least one non-overlap before the chopper plates move. The feedback chopper is
enabled from rstf_dly, two inverters after rstf, so that it turns on only
after rstf has fallen. The release delay stage keeps its L=10 NMOS, so rstf
still follows rstv by more than the non-overlap.

Every gate is a static inverter, NAND2 or NOR2, so the sheet is typed out by
tools/clkgen_sch.py from its list of gates and sizes. A change is made there
and the sheet is written again.

Every PMOS is a pfet_01v8_hvt, and the gates that see DVDD-level inputs (MP1,
MP3A, MP5) have L=1, because a DVDD high 0.1 V below AVDD leaves those PMOS
slightly on.

## 2. Ports

The ports are listed in netlist order in the following table.

| Port          | Direction | Description                                          |
|---------------|-----------|------------------------------------------------------|
| AVDD          | supply    | analog supply                                        |
| VSS           | ground    | ground and substrate                                 |
| clk           | input     | CHOP_CLK, 50 kHz, DVDD level, high is phase 1        |
| chop_en       | input     | clock enable, DVDD level                             |
| rst           | input     | reset, DVDD level, high is reset, falls on a clk rising edge |
| ip1, ip1b     | output    | input chopper, phase 1                               |
| ip2, ip2b     | output    | input chopper, phase 2                               |
| fp1, fp1b     | output    | feedback chopper, phase 1                            |
| fp2, fp2b     | output    | feedback chopper, phase 2                            |
| c1, c1b       | output    | stage 1 choppers, phase 1 (c1 drives NMOS gates)     |
| c2, c2b       | output    | stage 1 choppers, phase 2                            |
| rstv, rstvb   | output    | virtual-ground reset                                 |
| rstf, rstfb   | output    | Cf-plate forcing and output short                    |

## 3. Operation

The outputs in each mode are given in the following table.

| chop_en | rst | ip1, ip2          | fp1, fp2          | c1, c2               | rstv | rstf |
|---------|-----|-------------------|-------------------|----------------------|------|------|
| 0       | 1   | both high         | both low          | c1 high, c2 low      | 1    | 1    |
| 1       | 1   | both high         | both low          | follow clk, overlap  | 1    | 1    |
| 1       | 0   | follow clk, non-overlapping | follow clk, non-overlapping | follow clk, overlap | 0 | 0 |
| 0       | 0   | both low          | both low          | c1 high, c2 low      | 0    | 0    |

Each edge of the clock runs in the following order: the input chopper breaks
and stage 1 changes phase at the clock edge, the input chopper makes one
non-overlap later, the feedback chopper breaks about one nanosecond after
that and makes one non-overlap later again. The non-overlap is set near
10 ns at tt. It must exceed the skew between the drivers and the turn-off of
the bootstrapped gates, and it should stay short because one chopper's
plates float for that time. The overlap of c1 and c2 must stay positive at
every corner to cover the driver skew, and short, because it shorts the
folding nodes.

## 4. Results

The clkgen_phases bench drives clk, chop_en and rst at DVDD through 1 kOhm
with 5 ns edges. It loads the phases with two chopper_tg cells (the input
chopper on the bridge with 6.4 pF plates, the feedback chopper at vcmo with
200 fF plates), gate estimates of 15 fF on c1 and c2 and 23 fF on c1b and c2b
for the stage 1 switches, 10 fF on rstv and 15 fF on rstf for the vgbias
switches, and 5 fF of wire on every chopper phase. The choppers draw from a
separate copy of AVDD, so the clkgen current is measured alone. Timing is
taken at half of AVDD in a run with a 0.1 ns step. The results are given in
the following table.

| Figure                                              | tt     | ss_cold | ff_hot |
|-----------------------------------------------------|--------|---------|--------|
| non-overlap ip2 to ip1 (ns)                         | 9.8    | 14.8    | 7.3    |
| non-overlap ip1 to ip2 (ns)                         | 9.8    | 14.8    | 7.4    |
| non-overlap fp2 to fp1 (ns)                         | 9.7    | 14.6    | 7.3    |
| non-overlap fp1 to fp2 (ns)                         | 9.7    | 14.6    | 7.2    |
| ip2 rising to fp1 falling (ns)                      | 0.58   | 0.90    | 0.45   |
| ip1 rising to fp2 falling (ns)                      | 0.64   | 0.89    | 0.47   |
| overlap of c1 and c2, clk rising (ns)               | 0.43   | 0.71    | 0.33   |
| overlap of c1 and c2, clk falling (ns)              | 0.44   | 0.71    | 0.35   |
| rst to rstv (ns)                                    | 3.6    | 5.6     | 2.9    |
| rstv to rstf (ns)                                   | 30.1   | 44.1    | 23.7   |
| rstf to fp1 on (ns)                                 | 0.69   | 1.16    | 0.56   |
| ip1b falling to ip1 rising (ns)                     | 0.24   | 0.37    | 0.18   |
| ip1 falling to ip1b rising (ns)                     | 0.22   | 0.35    | 0.18   |
| AVDD current while chopping (uA)                    | 0.094  | 0.084   | 0.113  |
| AVDD current in power-down, DVDD = AVDD (nA)        | 0.23   | 0.16    | 2.59   |
| AVDD current in power-down, DVDD = AVDD - 0.1 V (nA)| 0.23   | 0.16    | 2.59   |
| both choppers, AVDD current while chopping (uA)     | 0.009  | 0.008   | 0.011  |
| both choppers, AVDD current in power-down (nA)      | 0.06   | 0.05    | 0.52   |

The non-overlaps were 29.2 ns, 42.8 ns and 23.1 ns with the earlier L=10
delay stages, and the chopping and power-down currents rose by the added
feedback pair and its delay stages. The feedback chopper's break follows the
input chopper's make at every corner, so neither chopper's plates float while
the other's do.

In both held states and in phase 1 of normal chopping every output was within
10% of its rail at all three corners, and the gated clock node moved by less
than 30 uV in power-down. The bench was run with

    signoff sim benches/curves/chopper.toml clkgen_phases --corner CORNER

for CORNER in tt, ss_cold and ff_hot.

## 5. Virtual grounds at the chop edges

The vg_edges bench runs the whole analog part in the offset bench's setting,
with the core extracted, a 1 mV bridge and the reset released at 70 us. It
measures every edge of the last two periods (130 us to 172 us) against the
level of each node over the 300 ns before the edge. A fall or rise is the
largest excursion within 1 us of the clock edge, and its width is the time
spent beyond half of that excursion. Edge 1-2 is the falling clock edge, at
which phase 1 ends. The tail is the common source of the input pair, and the
pair's source-drain voltage is the smaller of its two sides. The figures of
vgp before and after the change of section 1 are given in the following
table. vgn agrees with vgp within 5 mV.

| Figure                                   | tt, before | tt, after | ss_cold, before | ss_cold, after | ff_hot, before | ff_hot, after |
|------------------------------------------|------------|-----------|-----------------|----------------|----------------|---------------|
| edge 1-2, fall of vgp (mV)               | 149.1      | 50.0      | 108.8           | 23.2           | 179.8          | 67.4          |
| edge 1-2, width of the fall (ns)         | 21.3       | 2.9       | 28.2            | 4.7            | 16.7           | 2.4           |
| edge 1-2, rise of vgp (mV)               | 32.0       | 30.2      | 25.8            | 24.6           | 41.7           | 39.3          |
| edge 1-2, width of the rise (ns)         | 0.48       | 0.48      | 0.81            | 0.82           | 0.41           | 0.41          |
| edge 1-2, fall of the tail (mV)          | 138.6      | 42.0      | 99.7            | 18.5           | 168.7          | 57.5          |
| edge 2-1, fall of vgp (mV)               | 27.5       | 13.5      | 5.1             | 8.7            | 47.8           | 32.3          |
| edge 2-1, width of the fall (ns)         | 2.0        | 2.2       | 2.5             | 1.8            | 13.9           | 1.0           |
| edge 2-1, rise of vgp (mV)               | 42.8       | 40.2      | 33.1            | 31.2           | 55.5           | 52.4          |
| edge 2-1, width of the rise (ns)         | 0.63       | 0.62      | 22.2            | 16.3           | 0.53           | 0.53          |
| edge 2-1, rise of the tail (mV)          | 34.3       | 32.3      | 29.9            | 24.6           | 44.6           | 42.2          |
| pair source-drain voltage, settled (V)   | 0.256      | 0.256     | 0.180           | 0.180          | 0.346          | 0.346         |
| pair source-drain voltage, lowest (V)    | 0.140      | 0.225     | 0.091           | 0.164          | 0.198          | 0.301         |

The long fall at edge 1-2 was the floating island of section 1, and it is
gone at every corner. What remains is of two kinds. Rises of under 1 ns come
at the clock edge, while the input chopper still conducts and the bridge
nodes move with the virtual grounds, and the change leaves them as they
were. The drawn core couples ip2b to both Cin plates about six times more
than ip1b, so at ss_cold edge 2-1 still holds the virtual grounds about
20 mV high for the non-overlap of the input chopper, and edge 1-2 dips by
17 mV for about 5 ns as ip2b falls before phase 2 makes. The two edges are
therefore not yet alike (design note on the unequal chop edges from the
drawn input chopper).

The figures were made with

    signoff sim benches/curves/vg_edges.toml vg_edges --corner tt,ss_cold,ff_hot

once with the earlier clkgen and once with this one. The bench's figures are
computed by tools/vg_edges.py from the saved nodes.

## 6. Offset and gain with the new order

The offset bench at ss_cold was run with 10 mismatch samples on a seed that
CI does not draw, before and after the change, by

    signoff sim signoff/mirrorchop.toml offset --corner ss_cold --samples 10 --seed 4242

clkgen is placed ahead of the core in the analog part and gained devices, so
the two runs drew different samples of the signal path, and only their
statistics compare. Scratch copies of the deck with clkgen placed after the
signal path (not kept) drew the same samples with both clocks (correlation
of 0.97 between the two runs). The results are given in the following table.

| Run                                   | Mean (uV) | Sigma (uV) | abs(mean) + 3 sigma (uV) | Largest sample (uV) |
|---------------------------------------|-----------|------------|--------------------------|---------------------|
| offset bench, earlier clkgen          | 0.9       | 14.9       | 45.4                     | -25.3               |
| offset bench, this clkgen             | 6.9       | 14.3       | 49.8                     | 34.9                |
| same samples, earlier clkgen          | 4.8       | 19.0       | 61.9                     | -34.3               |
| same samples, this clkgen             | 2.7       | 14.1       | 45.1                     | 23.6                |

On the same samples the sigma falls by a quarter and every sample of more
than 15 uV moves toward zero, so the floating island was a part of the
spread at ss_cold. The two plain runs differ by less than the scatter of
10 samples.

The gain rises by the term of section 1, from 31.85 V/V to 31.94 V/V at tt
and from 31.84 V/V to 31.96 V/V at ss_cold (`signoff sim
signoff/mirrorchop.toml gain --corner tt,ss_cold`). The wake-up time at
ss_cold is 153.8 us, and 155.6 us for the worst of the 10 mismatch samples of
its row, against 153.8 us and 155.3 us before (`signoff sim
signoff/mirrorchop.toml wake --corner ss_cold`).

## 7. Open items

The gate loads of stage 1 and vgbias are estimates until those cells are
final. The crossing corners and mismatch were not run for clkgen. The
overlap of c1 and c2 is timed at half of AVDD. The PMOS switches of stage 1
turn on below half of AVDD, so their own overlap is shorter than the table
gives and was not measured.

The two chop edges are not yet alike at ss_cold, because the drawn core
couples ip2b more than ip1b to the Cin plates (section 5). The vg_edges bench
was run at tt, ss_cold and ff_hot only, without mismatch. The gap from the
input chopper's make to the feedback chopper's break (0.45 ns to 0.90 ns) is
timed at half of AVDD; the new phase's PMOS switch conducts from the earlier
fall of its complement, and at ss_cold the virtual grounds moved by less than
2 mV while the feedback chopper was open. The model and
the core configuration's loop bench were not rerun with this clkgen.
