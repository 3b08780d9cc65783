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
inside ngspice through d_cosim with Verilator.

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

The drawn core is 116.6 um by 257.9 um. From the bottom it holds the input
pair (common-centroid, ABBA in two rows with dummies), the stage-1 cascodes,
sources, switches and sinks, then the input chopper and the feedback
chopper, whose switch tiles sit in mirrored positions (core document).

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
+-5 mV and the output common mode within 7 mV of 7/11 of AVDD at tt, ss_cold
and ff_hot (OTA document, section 6), against 1% and 25 mV.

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
layout, so the table names the drawn cell beside the label. Rows after
`wake_ready_average` are the project's own, and the core rows come from the
core's own configuration.

<!-- results table: written by tools/results_table.py, do not edit -->
<!-- end of results table -->

The noise figure is an estimate from .noise with the choppers held, because
ngspice has no periodic noise analysis. An operating point cannot charge the
chopper's bootstrap capacitors, so the small-signal decks hold each
conducting chopper gate at its charged level, the input plus 0.93 AVDD, as
the chopper document gives it, and hold the virtual grounds at vcmi for DC
only (benches/lib). Every unmet row and every part not built yet
is listed with its reason in `signoff/pending`, which `make check` prints.

Some runs outside CI bear on the review findings, all with the core
extracted. With the bridge replaced by a 10 Ohm source (`signoff sim
signoff/mirrorchop.toml gain --corner tt --at rarm=5,2.5k`) the gain is
31.951 V/V, against 31.850 V/V with the 5 kOhm bridge. The difference of
0.32% is the bridge sampling term 4 fch (Rs/2) Cin, which predicts 0.32%.
With DVDD 0.1 V below AVDD (`signoff sim signoff/mirrorchop.toml powerdown
--corner ff_hot --at dvdd=1.88,1.98`) the power-down current is 2.800 nA,
against 2.801 nA with the rails equal. The crossings of the corners, the
wake and reset runs with mismatch, and the margins over the bias spread are
in the crossings, recorded runs and OTA documents.

## 4. Sign-off

`signoff` is a tool that this project needs: it is installed on the machine,
and CI runs it on every configuration in `signoff/`. Only a last line of
SIGNOFF PASS is signed off. While rows are open the run ends SIGNOFF OPEN,
and the open rows are those in `signoff/pending`.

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

The simulation time of the whole `signoff run` is given in the following
table, from the per-run times in the logs of a CI run on a clean clone. On 8
cores `bash .ci/run` took 3.5 minutes of wall time for 18.4 CPU minutes of
simulation, and the planted fault reuses its start-up runs.

| Bench     | Span               | Runs              | Minutes per run | CPU minutes |
|-----------|--------------------|-------------------|-----------------|-------------|
| gain      | 380 us transient   | 3 corners         | 1.1 to 1.3      | 3.6         |
| wake      | 410 us transient   | 3 corners         | 1.1 to 1.2      | 3.4         |
| offset    | 170 us transient   | 30 samples at tt  | 0.3 to 0.4      | 10.5        |
| current   | 170 us transient   | tt                | 0.3             | 0.3         |
| powerdown | 100 us transient   | ff_hot            | 0.2             | 0.2         |
| stability | 4 ac sweeps        | 3 corners         | 0.1             | 0.2         |
| noise     | .noise at 50 kHz   | 3 corners         | 0.03            | 0.1         |
| startup   | 261 us transient   | 3 corners         | 0.03            | 0.1         |
| total     |                    | 49                |                 | 18.4        |

## 7. Repository

The repository is laid out as follows.

| Folder          | Content                                                           |
|-----------------|-------------------------------------------------------------------|
| xschem/         | leaf cells, one block a file                                      |
| spice/          | OTA, signal path, core, sequencer wrapper and top subcircuits     |
| rtl/, mk/       | sequencer and its d_cosim build                                   |
| benches/        | ngspice decks of the sign-off rows and their shared sources       |
| benches/curves/ | block curves run once outside CI, with their own configurations   |
| tools/          | bench measurements and small generators, with tests in tests/     |
| signoff/        | sign-off configuration, locked limits and the pending list        |
| doc/            | block documents, design review, design-failure notes              |
