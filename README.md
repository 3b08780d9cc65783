# mirrorchop

mirrorchop is a chopper-stabilized, capacitively coupled instrumentation
amplifier for the bridge front end of a pressure and strain sensor chip. It is
a SKY130 hard macro with a closed-loop gain of 32, set by 6.4 pF input
capacitors against 200 fF feedback capacitors, and its target is an untrimmed
input offset below 50 uV. It runs from 1.62 V to 1.98 V over -40 C to 85 C,
powers down between samples and wakes within 250 us on a 50 kHz chopping clock.

The first stage is a fully differential folded cascode with a PMOS input pair.
It chops at both of its low-impedance node pairs, the NMOS folding nodes and
the sources of the PMOS cascodes, so that the input pair, the NMOS sinks and
the PMOS sources are all modulated and only the cascodes and the second stage
stay at baseband. Every analog block is at transistor level on the kit's
devices, and the wake-up sequencer is synthesisable SystemVerilog that runs
inside ngspice through d_cosim with Verilator. A Python model of errors and
noise, fed by block runs at each corner, carries what the transistor runs
cannot (the long noise spectrum, CMRR, the settled ripple). The datasheet is
[doc/datasheet.md](doc/datasheet.md).

## 1. Block diagram

```
             bootstrapped                   stage 1: PMOS pair, chopped at the
bridge ─► input chopper ─► Cin 32 x 200 fF ─► vgp ─► folding nodes and cascode ─► stage 2 ─┬─► OUTP
5 kOhm    (chopper_tg)      (capbank)        vgn     sources (stage1)             Miller     ├─► OUTN
                                              ▲  ▲                                (stage2)   │
                        pseudo-R and reset ───┘  └── Cf 1 x 200 fF ◄── feedback chopper ◄───┤
                        to vcmi (vgbias)              (capbank)        (chopper_tg)         │
                                      split sinks of stage 1 ◄── CMFB DDA (cmfb_dda) ◄──────┘ vcmo

CHOP_CLK ─► sequencer (d_cosim) ─► bias_en, chop_en, rst ─► bias (beta multiplier) and clkgen
PD ───────►                      ─► READY                    clkgen ─► phases of the four choppers
```

The leaf cells are xschem schematics in `xschem/`. The core, the input
chopper, the feedback chopper and stage 1, is one xschem sheet
(`xschem/core.sch`) that places three leaf cells, and it is the one block
drawn in Magic (`layout/core.tcl`). The signal path (`spice/mloop.spice`),
the analog part with bias and clocks (`spice/analog.spice`), the sequencer
with its kit standard cells (`spice/sequencer_io.spice`) and the top
(`spice/mirrorchop.spice`) are hand-written SPICE subcircuits above them.
Each block is described in its own document in `doc/`.

The drawn core is 139.0 um by 232.4 um. From the bottom it holds the input
pair (common-centroid, ABBA in two rows with dummies, in a p+ ring under a
VSS plate) with the sinks beside it, the stage-1 cascodes, tail, sources and
switches, then the input chopper and the feedback chopper, whose switch
tiles sit in mirrored positions (core document).

![Layout of the core](doc/img/core_layout.png)

## 2. Ports

The macro has the following ports.

| Port       | Type   | Description                                                           |
|------------|--------|-----------------------------------------------------------------------|
| AVDD       | supply | analog supply, 1.62 V to 1.98 V                                       |
| DVDD       | supply | sequencer supply, the same rail as AVDD within 0.1 V                  |
| VSS        | ground | common ground and substrate                                           |
| INP, INN   | input  | bridge outputs, common mode AVDD/2 +- 0.1 V, linear range +-15 mV     |
| OUTP, OUTN | output | differential output, common mode 7/11 of AVDD, 5 pF each to VSS       |
| CHOP_CLK   | input  | 50 kHz chopping clock at DVDD levels, duty 50% +- 0.07%               |
| PD         | input  | power-down, high is off, asynchronous, high during supply ramps       |
| READY      | output | high when the chop-period-averaged output is valid                    |

Over the linear input range the gain stays within 0.1% of its value at
+-5 mV at tt, ss_cold and ff_hot, and the output common mode within 7 mV of
7/11 of AVDD at tt and ff_hot and more than 7 mV below it at ss_cold (OTA
document, section 6), against 1% and 25 mV.

The duty tolerance of CHOP_CLK is the one that keeps the residue of the
modulated offset, 2 (D - 0.5) Vos x 1.12, within the 5 uV that the offset
budget allows for it. The offset bench runs at 50.07% duty.

## 3. Results

The results table is written by `tools/results_table.py` from the
`spec/values.csv` files of one CI run, `signoff run signoff/mirrorchop.toml`
and `signoff run signoff/core.toml` on a clean clone. Every row of both
configurations simulates the drawn core extracted (capacitance only) and
every other block as its schematic, with its estimated wire loads. signoff
labels such a value "schematic" because some blocks of the bench have no
layout, so the table names the drawn cell beside the label. The model rows
come from the model bench, whose block runs use the same netlists, and the
logic rows from the RTL and the routed sequencer. The rows from
`input_noise_slow_hot` on are the project's own, and the core row comes from
the core's own configuration. The column ff_hot_rchigh is the project's own
corner (ff, 1.98 V, 85 C, resistors and capacitors high), where every row
without a corners key also runs. The datasheet gives the same figures as
minimum, typical and maximum.

<!-- results table: written by tools/results_table.py, do not edit -->
Generated from the values of the CI run of commit d93b377 on a clean clone (bash .ci/run with an empty HOME, 8 cores).

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_rchigh | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| function_typical | 30.4 to 33.6 V/V | 31.94 |  |  |  | gain | core extracted, other blocks schematic | met |
| function | 30.4 to 33.6 V/V | 31.94 | 31.96 | 31.95 | 31.93 | gain | core extracted, other blocks schematic | met |
| closed_loop_gain | 31.68 to 32.32 V/V | 31.94 | 31.96 | 31.95 | 31.93 | gain | core extracted, other blocks schematic | met |
| input_offset | 50 uV, abs(mean) + 3 sigma | 34.2 (30 samples) |  |  |  | offset | core extracted, other blocks schematic | met |
| input_noise | at most 45 nV/rtHz | 31.01 | 29.64 | 30.32 | 37.69 | noise | core extracted, other blocks schematic | met |
| phase_margin_dm | at least 55 deg | 85.97 | 86.61 | 84.86 | 86.69 | stability | core extracted, other blocks schematic | met |
| phase_margin_cm | at least 55 deg | 68.45 | 69.87 | 65.67 | 71.71 | stability | core extracted, other blocks schematic | met |
| wake_up_time | at most 250 us | 143.4 | 153.8 | 141.5 | 144.4 | wake | core extracted, other blocks schematic | met |
| supply_current | at most 60 uA | 42.78 |  |  |  | current | core extracted, other blocks schematic | met |
| powerdown_current | at most 200 nA |  |  | 3.583 |  | powerdown | core extracted, other blocks schematic | met |
| cmrr_50hz | at least 100 dB | 124.7 | 105.9 | 108.1 | 122.8 | model | model, block runs with core extracted, other blocks schematic | met (stretch, gates nothing) |
| bias_startup | at most 20 us | 7.605 | 8.555 | 7.018 | 8.277 | startup | core extracted, other blocks schematic | met |
| model_gain_agreement | at most 0.3 % | 0.01975 | 0.01252 | 0.01256 | 0.009474 | model | model, block runs with core extracted, other blocks schematic | met |
| sequencer_bench | at most 0 | 0 |  |  |  | sequencer | RTL in Verilator and Icarus | met |
| sequencer_reset | at most 0 | 0 |  |  |  | sequencer | RTL in Verilator and Icarus | met |
| flow_setup_slack | at least 0 ns | 17998 |  |  |  | flow | layout routed by OpenROAD | met |
| flow_hold_slack | at least 0 ns | 0.2568 |  |  |  | flow | layout routed by OpenROAD | met |
| flow_violations | at most 0 | 0 |  |  |  | flow | layout routed by OpenROAD | met |
| input_noise_slow_hot | at most 45 nV/rtHz |  | 36.66 (temp=85) |  |  | noise | core extracted, other blocks schematic | met |
| input_offset_ss_cold | 50 uV, abs(mean) + 3 sigma |  | 47.62 (30 samples) |  |  | offset | core extracted, other blocks schematic | met |
| input_offset_ff_hot | 50 uV, abs(mean) + 3 sigma |  |  | 26.86 (30 samples) |  | offset | core extracted, other blocks schematic | met |
| input_offset_slow_hot | 50 uV, abs(mean) + 3 sigma |  | 43.16 (30 samples) |  |  | offset | core extracted, other blocks schematic | met |
| loop_crossover_dm | at most 250 kHz | 108 | 80.84 | 154.1 | 77.98 | stability | core extracted, other blocks schematic | met |
| wake_up_time_mismatch | at most 250 us |  | 155 (worst of 10 samples) |  |  | wake | core extracted, other blocks schematic | met |
| wake_ready_average | at most 1 % | 3.565e-05 | 0.03581 | 2.976e-06 | 0.0003357 | wake | core extracted, other blocks schematic | met |
| input_noise_fast_rchigh | at most 45 nV/rtHz |  |  |  | 37.69 | noise | core extracted, other blocks schematic | met |
| powerdown_second_wake | at most 250 us | 142.7 | 144.2 | 141.5 | 144.4 | powerdown | core extracted, other blocks schematic | met |
| powerdown_rest_vss | at least -20 mV | -0.004434 | -0.005312 | -0.0061 | -0.005667 | powerdown | core extracted, other blocks schematic | met |
| powerdown_rest_avdd | at least -20 mV | 1.86e-05 | 2.06e-05 | 3.79e-05 | 3.79e-05 | powerdown | core extracted, other blocks schematic | met |
| model_gain | 31.68 to 32.32 V/V | 31.95 | 31.97 | 31.95 | 31.93 | model | model, block runs with core extracted, other blocks schematic | met |
| core: core_gain | 31.68 to 32.32 V/V | 31.94 | 31.96 | 31.95 |  | loop | core extracted, other blocks schematic | met, pending |
<!-- end of results table -->

The noise figure is an estimate from .noise with the choppers held, because
ngspice has no periodic noise analysis. An operating point cannot charge the
chopper's bootstrap capacitors, so the small-signal decks hold each
conducting chopper gate at its charged level, the input plus 0.93 AVDD, as
the chopper document gives it, and hold the virtual grounds at vcmi for DC
only (benches/lib). Every unmet row and every part not built yet
is listed with its reason in `signoff/pending`, which `make check` prints.

The offset rows draw signoff's own seeds. The same offset bench on a seed
set of the project's own (`make offset_seeds`, seed 4242, 30 samples) gives
23.5 uV at tt, 32.2 uV at ss_cold, 18.1 uV at ff_hot and 28.8 uV at ss with
85 C, the larger of the two duty edges each, against 34.2, 47.6, 26.9 and
43.2 uV on CI's seeds above, and a second seed of the project's own gives
38.1 uV at ss_cold. The CI draws have about 1.5 times the sigma of seed 4242
at every corner, as one set of 30 draws that serves every corner would. The
recorded runs document, section 7, gives the three sets and the split of the
offset into its terms.

Some runs outside CI bear on the review findings, all with the core
extracted. They were made on the design of commit cd7f0b0, before the clock
generator was reordered and the core redrawn, and have not been repeated.
With the bridge replaced by a 10 Ohm source (`signoff sim
signoff/mirrorchop.toml gain --corner tt --at rarm=5,2.5k`) the gain is
31.951 V/V, against 31.850 V/V with the 5 kOhm bridge. The difference of
0.32% is the bridge sampling term 4 fch (Rs/2) Cin, which predicts 0.32%.
With DVDD 0.1 V below AVDD (`signoff sim signoff/mirrorchop.toml powerdown
--corner ff_hot --at dvdd=1.88,1.98`) the power-down current is 2.800 nA,
against 2.801 nA with the rails equal. The averaged gain at tt stays between
31.850 and 31.879 V/V for bridge imbalances of 1 mV to 40 mV and falls to
31.771 V/V at 50 mV (`signoff sim signoff/mirrorchop.toml gain --corner tt
--at imbalance=1m,2m,5m,10m,15m,20m,25m` and `--at imbalance=30m,40m,50m`,
datasheet section 5). The crossings of the corners, the wake and reset runs
with mismatch, and the margins over the bias spread are in the crossings,
recorded runs and OTA documents.

## 4. Sign-off

`signoff` is a tool that this project needs: it is installed on the machine,
and CI runs it on every configuration in `signoff/`. Only a last line of
SIGNOFF PASS is signed off. In the CI run of commit d93b377,
`signoff run signoff/mirrorchop.toml` ended SIGNOFF PASS, with every row
and the three planted faults of mirrorchop passed. `signoff run
signoff/core.toml` ended SIGNOFF OPEN, with only core_gain open, because the
blocks around the core in its bench have no layout yet (signoff/pending).

## 5. Getting started

On a fresh machine with the tools of the chip kind, one command builds every
view, sets up the Python packages and simulates the amplifier at the typical
corner, printing its gain:

    make gain

and one command installs what the checks use and passes the tests, then runs
`signoff run` on every configuration:

    bash .ci/run

`make check` runs the same tests and sign-off without the package installs.

## 6. Compute budget

The simulation time of the whole `signoff run` on both configurations is given
in the following table. Each run's minutes are the time from its command file
to the last write of its log (or of its measurement script's log), read from
the build folder of the CI run of commit d93b377 on a clean clone, where up to
8 runs shared the 8 cores. On 8 cores `bash .ci/run` took 68 minutes of wall
time for 399 CPU minutes (user plus system time). That misses the 30 minutes
that CI aims at, and it is three times the 130 CPU minutes within which a
2-core machine would finish inside CI's 120 minutes. The spec check of
mirrorchop took 49 minutes, its three planted faults 15 minutes, and the
core's configuration 3 minutes. The faults take 31 CPU minutes: the start-up
row at four corners 2.2, the model's gain row at four corners 29.0 and the
sequencer bench 0.2. Every run is at reltol 1e-4 with the core extracted. The
benches other than startup are unchanged since the CI run of commit 436e094
and gave the same figures in the results table, but the transient benches
among them (offset, wake, powerdown, model, gain, loop and current) took 1.3
to 1.7 times the CPU minutes that they took there. The CI run of commit
7530cef, which changed documents only, printed the same figures and took 93
minutes of wall time and 571 CPU minutes. Its runs took 1.3 to 1.5 times the
minutes of the table for each transient bench (offset 283, wake 115), and 1.8
and 2.2 times for the short startup and current runs. The cause of the spread
was not traced.

| Bench           | Span                          | Runs                          | Minutes per run | CPU minutes |
|-----------------|-------------------------------|-------------------------------|-----------------|-------------|
| offset          | 170 us transient              | 30 samples at 4 corners       | 1.13 to 2.47    | 186.6       |
| wake            | 410 us transient              | 4 corners, 10 samples         | 5.63 to 7.15    | 85.9        |
| powerdown       | 650 us transient              | 4 corners                     | 6.85 to 8.80    | 30.8        |
| model           | block runs, 270 us transient  | 4 corners                     | 6.48 to 7.30    | 27.3        |
| gain            | 380 us transient              | 4 corners                     | 5.58 to 6.10    | 23.0        |
| loop (core)     | 270 us transient              | 3 corners                     | 2.43 to 2.46    | 7.3         |
| startup         | 261 us transient, analog part | 4 corners                     | 0.41 to 0.57    | 2.0         |
| current         | 170 us transient              | tt                            | 1.34            | 1.3         |
| flow            | OpenROAD, slow and fast       | once                          | 1.21            | 1.2         |
| stability       | 4 ac sweeps                   | 4 corners                     | 0.06 to 0.12    | 0.3         |
| sequencer       | Verilator bench, Icarus test  | once                          | 0.19            | 0.2         |
| noise           | .noise at 50 kHz              | 4 corners, ss_cold at 85 C    | 0.02 to 0.03    | 0.1         |
| total           |                               | 165                           |                 | 366.0       |

The four corners are tt, ss_cold, ff_hot and ff_hot_rchigh. The offset rows
carry the largest share, 120 samples at four places, and the powerdown and
wake benches the longest single runs.

## 7. Repository

The repository is laid out as follows.

| Folder             | Content                                                           |
|--------------------|-------------------------------------------------------------------|
| xschem/            | leaf cells, one block a file, and the core sheet with its symbols |
| spice/             | signal path, analog part, sequencer wrapper and top subcircuits   |
| layout/            | Magic script of the drawn core                                    |
| rtl/, mk/          | sequencer, its d_cosim build and the layout build                 |
| model/             | Python model of errors and noise, its block-run decks and bench   |
| flow/              | OpenROAD flow configuration, SDC and run script of the sequencer  |
| benches/           | ngspice decks of the sign-off rows and their shared sources       |
| benches/curves/    | block curves run once outside CI, with their own configurations   |
| benches/sequencer/ | Verilator testbench and Icarus reset test of the sequencer        |
| tools/             | bench measurements and small generators, with tests in tests/     |
| signoff/           | sign-off configuration, locked limits and the pending list        |
| doc/               | block documents, design review, crossings, recorded runs, notes   |
