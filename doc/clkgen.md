# clkgen

## 1. Design

clkgen makes every chopper phase and the two reset releases from CHOP_CLK
(clk), chop_en and rst, which arrive at DVDD levels from the sequencer. All
outputs swing from VSS to AVDD, and every output has an exact complement (xb
is not x), driven by an inverter from x.

The first gate that sees clk is a NOR with enb, so clk_g is held high while
chop_en is low and no node behind it toggles. clk high is phase 1. Two
cross-coupled NOR pairs split clk_g into phases. The pair for the input and
feedback choppers (ph1, ph2) breaks before it makes, with a delay stage of an
L=10 NMOS discharging 102 fF in each feedback path. The pair for the internal
choppers of stage 1 (c1, c2) makes before it breaks, with two L=0.5
inverters in each feedback path, because those switches carry bias currents.
The overlap is kept short, because during it the four folding-node switches
short the two NMOS cascode sources. Minimum inverters were too short: one
mismatch sample at tt then no longer settled after the reset release.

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
after rstf has fallen.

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

The non-overlap is set near 30 ns at tt. It must exceed the skew between the
drivers and the turn-off of the bootstrapped gates, and it should stay short
because both plates of Cin float for that time. The overlap of c1 and c2
must stay positive at every corner to cover the driver skew, and short,
because it shorts the folding nodes.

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
| non-overlap ip2 to ip1 (ns)                         | 29.2   | 42.8    | 23.1   |
| non-overlap ip1 to ip2 (ns)                         | 29.3   | 42.7    | 23.1   |
| non-overlap fp2 to fp1 (ns)                         | 29.2   | 42.8    | 23.1   |
| non-overlap fp1 to fp2 (ns)                         | 29.2   | 42.6    | 23.0   |
| overlap of c1 and c2, clk rising (ns)               | 0.43   | 0.71    | 0.33   |
| overlap of c1 and c2, clk falling (ns)              | 0.44   | 0.71    | 0.35   |
| rst to rstv (ns)                                    | 3.6    | 5.6     | 2.9    |
| rstv to rstf (ns)                                   | 30.1   | 44.1    | 23.6   |
| rstf to fp1 on (ns)                                 | 0.72   | 1.17    | 0.56   |
| ip1b falling to ip1 rising (ns)                     | 0.24   | 0.37    | 0.18   |
| ip1 falling to ip1b rising (ns)                     | 0.22   | 0.35    | 0.18   |
| AVDD current while chopping (uA)                    | 0.069  | 0.060   | 0.084  |
| AVDD current in power-down, DVDD = AVDD (nA)        | 0.18   | 0.13    | 2.04   |
| AVDD current in power-down, DVDD = AVDD - 0.1 V (nA)| 0.03   | 0.13    | 2.04   |
| both choppers, AVDD current while chopping (uA)     | 0.008  | 0.010   | 0.010  |
| both choppers, AVDD current in power-down (nA)      | 0.04   | 0.03    | 0.48   |

In both held states and in phase 1 of normal chopping every output was within
10% of its rail at all three corners, and the gated clock node moved by less
than 30 uV in power-down. The bench was run with

    signoff sim benches/curves/chopper.toml clkgen_phases --corner CORNER

for CORNER in tt, ss_cold and ff_hot.

## 5. Open items

The gate loads of stage 1 and vgbias are estimates until those cells are
final. The crossing corners and mismatch were not run for clkgen. The
overlap of c1 and c2 is timed at half of AVDD. The PMOS switches of stage 1
turn on below half of AVDD, so their own overlap is shorter than the table
gives and was not measured.
