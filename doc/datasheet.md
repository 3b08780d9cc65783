# mirrorchop datasheet

mirrorchop is a chopper-stabilized, capacitively coupled instrumentation
amplifier for a resistive bridge. It is a SKY130 hard macro with a closed-loop
gain of 32, set by 6.4 pF input capacitors against 200 fF feedback
capacitors, and an untrimmed input offset below 50 uV. It runs from 1.62 V to
1.98 V over -40 C to 85 C, powers down between samples and wakes in a fixed
number of chopping periods, with READY raised when the averaged output is
valid.

## 1. Description

The bridge drives bootstrapped CMOS input choppers, which modulate it onto
the input capacitors ahead of the virtual grounds. The feedback capacitors
return through a second chopper of the same design, so both plates flip
together. The first stage is a fully differential folded cascode with a PMOS
input pair, chopped at its NMOS folding nodes and at the sources of its PMOS
cascodes. Its input pair, sinks and sources are therefore modulated, and only
the cascodes and the Miller second stage stay at baseband, where the
first-stage gain divides them. A differential-difference CMFB holds the
output common mode at 7/11 of AVDD, pseudo-resistors bias the virtual
grounds, and a reset switch restores them on wake-up.

A wake-up sequencer in sky130_fd_sc_hd, clocked by CHOP_CLK, releases the
bias, the chopping, the reset and READY in turn. In power-down every current
source is off and the analog supply draws a few nanoamperes.

The macro has the following main features.

| Feature                    | Value                                             |
|----------------------------|---------------------------------------------------|
| Closed-loop gain           | 32 V/V nominal, 31.93 to 31.96 V/V averaged       |
| Input offset               | 26.9 to 47.6 uV, abs(mean) + 3 sigma, untrimmed   |
| Input noise                | 31 nV/rtHz at 50 kHz with the bridge (estimate)   |
| Supply                     | 1.62 V to 1.98 V, 43 uA at 1.8 V                  |
| Power-down current         | below 4 nA at ff, 1.98 V, 85 C                    |
| Wake-up to a valid output  | below 160 us, READY at 160 us                     |
| Chopping clock             | 50 kHz, duty 50% +- 0.07%                         |
| Temperature                | -40 C to 85 C                                     |

## 2. Ports

The macro has the ports given in the following table.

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

## 3. Electrical characteristics

### 3.1 Rows of the specification and of the project

The characteristics are given in the following table for the corners tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff,
1.98 V, 85 C, res and cap low). The typical value is that at tt, and the
minimum and maximum are taken over the corners that the row runs at. Every
transistor figure comes from a run in which the drawn core is extracted
(capacitance only) and every other block is its schematic with estimated
wire loads, which signoff labels "schematic". A model figure comes from the
Python model fed by block runs at the same corner (section 3.2). The noise
figure is an estimate from .noise with the choppers held, because ngspice
has no periodic noise analysis.

<!-- results table: written by tools/results_table.py, do not edit -->
Generated from the values of the CI run of commit d93b377 on a clean clone (bash .ci/run with an empty HOME, 8 cores).

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| function_typical | whole circuit with its sequencer, chop-period-averaged output, typical corner | 31.94 | 31.94 | 31.94 | V/V | 30.4 to 33.6 V/V | core extracted, other blocks schematic | gain |
| function | whole circuit with its sequencer, chop-period-averaged output, every corner | 31.93 | 31.94 | 31.96 | V/V | 30.4 to 33.6 V/V | core extracted, other blocks schematic | gain |
| closed_loop_gain | chop-period-averaged output over a DC bridge input, extracted core | 31.93 | 31.94 | 31.96 | V/V | 31.68 to 32.32 V/V | core extracted, other blocks schematic | gain |
| input_offset | \|mean\| + 3 sigma, chopped transient averaged over whole chopping periods, schematic blocks with the core extracted once drawn |  |  | 34.2 | uV | 50 uV, abs(mean) + 3 sigma | core extracted, other blocks schematic | offset |
| input_noise | at 50 kHz with the bridge, estimate from .noise with the choppers held | 29.64 | 31.01 | 37.69 | nV/rtHz | at most 45 nV/rtHz | core extracted, other blocks schematic | noise |
| phase_margin_dm | differential loop at gain 32 into 5 pF, choppers held, extracted core | 84.86 | 85.97 | 86.69 | deg | at least 55 deg | core extracted, other blocks schematic | stability |
| phase_margin_cm | common-mode loop into 5 pF, choppers held, extracted core | 65.67 | 68.45 | 71.71 | deg | at least 55 deg | core extracted, other blocks schematic | stability |
| wake_up_time | power-down release to averaged output within 1% of final, 1 mV input, with the sequencer | 141.5 | 143.4 | 153.8 | us | at most 250 us | core extracted, other blocks schematic | wake |
| supply_current | analog supply, chopping, averaged over whole chopping periods | 42.78 | 42.78 | 42.78 | uA | at most 60 uA | core extracted, other blocks schematic | current |
| powerdown_current | analog supply in power-down, sequencer excluded | 3.583 |  | 3.583 | nA | at most 200 nA | core extracted, other blocks schematic | powerdown |
| cmrr_50hz | model | 105.9 | 124.7 | 124.7 | dB | at least 100 dB | model, block runs with core extracted, other blocks schematic | model |
| bias_startup | bias current within 5% of final after a supply ramp and after power-down release | 7.018 | 7.605 | 8.555 | us | at most 20 us | core extracted, other blocks schematic | startup |
| model_gain_agreement | model closed-loop gain against the transistors at the same corner | 0.009474 | 0.01975 | 0.01975 | % | at most 0.3 % | model, block runs with core extracted, other blocks schematic | model |
| sequencer_bench | self-checking bench against the sequencer model, Verilator | 0 | 0 | 0 |  | at most 0 | RTL in Verilator and Icarus | sequencer |
| sequencer_reset | reset test in Icarus, any unknown output fails | 0 | 0 | 0 |  | at most 0 | RTL in Verilator and Icarus | sequencer |
| flow_setup_slack | worst of slow and fast, 5% derate | 17998 | 17998 | 17998 | ns | at least 0 ns | layout routed by OpenROAD | flow |
| flow_hold_slack | worst of slow and fast, 5% derate | 0.2568 | 0.2568 | 0.2568 | ns | at least 0 ns | layout routed by OpenROAD | flow |
| flow_violations | detailed-route violations of the routed sequencer | 0 | 0 | 0 |  | at most 0 | layout routed by OpenROAD | flow |
| input_noise_slow_hot | at 50 kHz with the bridge, ss, 1.62 V, 85 C, res and cap high, estimate from .noise with the choppers held | 36.66 |  | 36.66 | nV/rtHz | at most 45 nV/rtHz | core extracted, other blocks schematic | noise |
| input_offset_ss_cold | \|mean\| + 3 sigma, chopped transient averaged over whole chopping periods |  |  | 47.62 | uV | 50 uV, abs(mean) + 3 sigma | core extracted, other blocks schematic | offset |
| input_offset_ff_hot | \|mean\| + 3 sigma, chopped transient averaged over whole chopping periods |  |  | 26.86 | uV | 50 uV, abs(mean) + 3 sigma | core extracted, other blocks schematic | offset |
| input_offset_slow_hot | \|mean\| + 3 sigma, chopped transient averaged over whole chopping periods, ss, 1.62 V, 85 C |  |  | 43.16 | uV | 50 uV, abs(mean) + 3 sigma | core extracted, other blocks schematic | offset |
| loop_crossover_dm | differential loop crossover, choppers held in phase 1; a held chopper gate that misses its net in the extracted core moves it above 600 kHz | 77.98 | 108 | 154.1 | kHz | at most 250 kHz | core extracted, other blocks schematic | stability |
| wake_up_time_mismatch | power-down release to averaged output within 1% of final, 1 mV input, with the sequencer and mismatch | 150.9 |  | 155 | us | at most 250 us | core extracted, other blocks schematic | wake |
| wake_ready_average | average over the period that ends as READY rises, against the final output | 2.976e-06 | 3.565e-05 | 0.03581 | % | at most 1 % | core extracted, other blocks schematic | wake |
| input_noise_fast_rchigh | at 50 kHz with the bridge, ff, 1.98 V, 85 C, res and cap high, estimate from .noise with the choppers held | 37.69 |  | 37.69 | nV/rtHz | at most 45 nV/rtHz | core extracted, other blocks schematic | noise |
| powerdown_second_wake | power-down entered while chopping, then released again: release to averaged output within 1% of final, 1 mV input | 141.5 | 142.7 | 144.4 | us | at most 250 us | core extracted, other blocks schematic | powerdown |
| powerdown_rest_vss | lowest level of any probed node over the last 20 us of a power-down entered while chopping, against VSS | -0.0061 | -0.004434 | -0.004434 | mV | at least -20 mV | core extracted, other blocks schematic | powerdown |
| powerdown_rest_avdd | least headroom of any probed node below AVDD over the last 20 us of the same power-down | 1.86e-05 | 1.86e-05 | 3.79e-05 | mV | at least -20 mV | core extracted, other blocks schematic | powerdown |
| model_gain | closed-loop gain of the model from the netlist's capacitor units, the loop gain, the bridge sampling term and the chopper order | 31.93 | 31.95 | 31.97 | V/V | 31.68 to 32.32 V/V | model, block runs with core extracted, other blocks schematic | model |
| core: core_gain | extracted core in the signal path, bench-driven reset release, chop-period-averaged output over a DC bridge input | 31.94 | 31.94 | 31.96 | V/V | 31.68 to 32.32 V/V | core extracted, other blocks schematic | loop |
<!-- end of results table -->

### 3.2 Model figures

The model (doc/model.md) takes the OTA's open-loop response, the feedback
factor, the chopper's on-resistance, the operating point of both stages, the
noise of every device, the chopper injection and the chopper timing from its
own block runs at each corner, and the capacitor units from the netlist. Its
figures, printed by the model bench of the CI run of commit 436e094
(`signoff sim signoff/mirrorchop.toml model --corner
tt,ss_cold,ff_hot,ff_hot_rchigh` gives the same), are given in the following
table.

| Figure                                    | tt     | ss_cold | ff_hot | ff_hot_rchigh | Unit    |
|-------------------------------------------|--------|---------|--------|---------------|---------|
| closed-loop gain, model                   | 31.949 | 31.968  | 31.950 | 31.929        | V/V     |
| closed-loop gain, own transistor run      | 31.943 | 31.964  | 31.946 | 31.926        | V/V     |
| agreement                                 | 0.020  | 0.013   | 0.013  | 0.009         | %       |
| capacitor ratio Cin/Cf                    | 32     | 32      | 32     | 32            |         |
| bridge sampling term                      | 0.379  | 0.437   | 0.325  | 0.422         | %       |
| feedback chopper's later make             | 0.222  | 0.339   | 0.168  | 0.203         | %       |
| input chopper Ron                         | 463    | 503     | 404    | 404           | Ohm     |
| parasitic capacitance at a virtual ground | 685    | 719     | 678    | 646           | fF      |
| OTA GBW                                   | 3.95   | 2.94    | 5.72   | 2.81          | MHz     |
| offset, abs(mean) + 3 sigma               | 20.7   | 28.5    | 14.6   | 20.2          | uV      |
| stage-1 modulated offset, sigma           | 0.710  | 0.715   | 0.705  | 0.714         | mV      |
| input noise at 10 Hz, averaged output     | 32.8   | 32.5    | 31.6   | 38.8          | nV/rtHz |
| input noise, 0.1 Hz to 10 Hz              | 114    | 118     | 108    | 128           | nV rms  |
| CMRR at 50 Hz                             | 124.7  | 105.9   | 108.1  | 122.8         | dB      |
| CMRR floor, 0.1 Hz                        | 133.1  | 115.9   | 137.9  | 139.7         | dB      |

The model's offset leaves out the edge charge that the bridge returns and the
rectified ripple of stage 2 and the CMFB, so it lies below the transistor rows
of section 3.1. The noise at 10 Hz contains the baseband flicker of the
cascodes, which chopping cannot remove. The CMRR at 50 Hz is set by the input
pair's mismatch at the virtual grounds and the OTA's common mode, and it
assumes a bridge whose two output resistances differ by 25 Ohm. The
common-mode dependence of the choppers' injection, about 115 dB from one
measurement outside CI, is not in these figures (model document, section 6).
These CMRR figures are the model's alone. Transistor runs with mismatch can
read below them, and below 100 dB.

### 3.3 Output ripple

The offset of the modulated devices leaves the output as ripple at the
chopping frequency, which the chop-period average removes. Right after
reset the output carries a square wave of about 36 Vos. Once the
pseudo-resistors have drained the virtual grounds' charge, after about a
second at ff_hot and minutes at tt, it becomes a square wave with
exponential edges of amplitude Vos 2 pi GBW T/4. Every wake-up starts again
from the released state. The ripple from the model at 3 sigma of the
stage-1 offset and from the transistor runs with mismatch (recorded runs
document, sections 3 and 5, the first made with the earlier 7 x 7 um boost
capacitor at the default reltol) is given peak to peak in the following
table.

| Corner  | After reset, model | After release, transistors       | Drained, model | Drained, transistors              |
|---------|--------------------|----------------------------------|----------------|-----------------------------------|
| tt      | 155 mV             | 13.4 to 119.1 mV (30 samples)    | 529 mV         | not run (minutes to drain)        |
| ss_cold | 155 mV             | 13.9 to 210.7 mV (30 samples)    | 396 mV         | not run (minutes to drain)        |
| ff_hot  | 156 mV             | 11.5 to 120.1 mV (10 samples)    | 761 mV         | 37.6 to 504.5 mV (10 samples), 709.6 mV at Vos = 2 mV |

The transistor samples do not reach 3 sigma of Vos. Sample by sample, the
drained amplitude at ff_hot is 0.92 to 1.03 times the model's term with the
model's GBW of 5.72 MHz (0.94 to 1.06 with the 5.58 MHz of the loop
crossover that the recorded runs use), and a run with a set offset of 2 mV
gives 709.6 mV against the model's 719 mV. The ripple after release is not a fixed multiple of Vos, because the release
itself leaves a charge on the virtual grounds (3.8 to 62.7 times Vos). At 3
sigma in the drained state each output moves 0.26 V to 0.30 V from its
common mode, the outputs stay within 0.89 V to 1.61 V, and the averaged gain
stays within 31.87 V/V to 31.98 V/V.

## 4. Operation

### 4.1 Power-down

While PD is high, bias_en and chop_en are low, rst is high and READY is low.
Every current source is off, the gates of the analog part are parked at a
rail, the clock phases are held and the bias resistor is open. PD resets the
sequencer asynchronously, so it must be high during supply ramps.

### 4.2 Wake-up sequence

After PD falls, the sequencer counts rising edges of CHOP_CLK and releases
the analog part as given in the following table. One period is 20 us.

| Edge after PD falls | Output change | Purpose                                          |
|---------------------|---------------|--------------------------------------------------|
| 2                   | bias_en high  | PD synchronised, bias starts (within 8.7 us)     |
| 3                   | chop_en high  | chopping starts with the virtual grounds forced  |
| 6                   | rst low       | the loop closes with no charge on Cf             |
| 8                   | READY high    | two whole periods after rst falls                |

READY therefore rises 140 us to 160 us after PD falls, depending on where in
the period PD falls. The start-up time of the bias is the largest of the
start-up runs at the corners and crossings (crossings document, section 3).
The chop-period-averaged output is within 1% of its final value when READY
rises (row wake_ready_average).

### 4.3 Reset release

While rst is high, the virtual grounds are held at vcmi, the chopper side of
every Cf at vcmo with the feedback chopper open, and OUTP is shorted to OUTN.
All are released on one clock edge, so that the loop closes with no
differential charge on Cf. The charge that the reset switches inject sits
ahead of the feedback chopper and leaves as ripple rather than offset.

## 5. Typical curves

The curves below are made by tools/plot_datasheet.py from the runs named
beside each one.

The averaged gain against the bridge imbalance at tt, from `signoff sim
signoff/mirrorchop.toml gain --corner tt --at
imbalance=1m,2m,5m,10m,15m,20m,25m` and `--at imbalance=30m,40m,50m` on the
design before the clock generator was reordered and the core redrawn, is
shown below. It has not been repeated on the present design.

![Gain against input level](img/gain_level.png)

The output ripple of mismatch sample 8 at ff_hot (Vos = 1.27 mV) after
release and drained, from `signoff sim benches/curves/ripple.toml
settled_ripple --corner ff_hot` on the same earlier design, is shown below against the model's
amplitudes for that offset (93.8 mV and 458 mV peak to peak).

![Output ripple against the model](img/ripple.png)

The input noise of the averaged output from the model's long spectrum at tt,
written by the model bench of the CI run of commit 436e094
(model_spectrum.txt in its run folder), is shown below. The flicker of the
cascodes, which stay at baseband, sets the corner near 1 Hz, and the period
average rolls the spectrum off toward 25 kHz.

![Input noise spectrum](img/noise_spectrum.png)

The CMRR from the model at tt, from the same run (model_cmrr.txt), is shown
below with each of its terms. At low frequency it levels off at the floor
that the unmodulated terms set: the part of the held loop's own common-mode
reading that both phases share, and the cascode and stage-2 mismatch reached
through the pair's tail. Above that the common-mode currents through the
bridge and switch imbalances and the chop residues, all proportional to
frequency, take over (model document, section 2.5).

![CMRR against frequency](img/cmrr.png)

The wake-up transient at tt, from the wake bench of the CI run of commit
436e094 (wake.txt), is shown below with PD and READY. PD falls at 10 us, the
outputs are shorted until rst falls, and READY rises at 170 us.

![Wake-up transient](img/wake.png)

## 6. Layout

The core (the input chopper, the feedback chopper and stage 1) is drawn in
Magic by layout/core.tcl. It is 139.0 um by 232.4 um, with a common-centroid
input pair (ABBA in two rows with dummies) in a p+ ring under a VSS plate,
interdigitated sinks, mirrored P and N wiring, choppers in mirrored tiles
and virtual grounds shielded by VSS. It
is DRC clean in the kit's KLayout and Magic rules and matches its schematic
in Netgen (core document).

![Layout of the core](img/core_layout.png)

The sequencer is placed and routed by the stock OpenROAD flow on sky130hd in
a 40 um by 40 um die, with 46 cells and 411.6 um2 of cell area besides fill
(sequencer document, section 8).

![Routed sequencer](img/sequencer_routed.png)

The capacitor bank, vgbias, stage 2, the CMFB amplifier, the bias cell and
clkgen are not drawn yet, and are simulated as schematics with estimated
wire loads.

## 7. Application notes

### 7.1 Bridge

The input is specified for a 5 kOhm full bridge excited from AVDD, whose
outputs sit at AVDD/2 behind 2.5 kOhm each. Each chopping flip recharges the
input capacitors through the bridge and the switch, which lowers the
averaged gain by 4 fch (Rs/2 + Ron) Cin, about 0.38% at tt for Rs = 5 kOhm
differential. The model carries this term (section 3.2), and a lower bridge
resistance raises the gain toward 32 (31.951 V/V with a 10 Ohm source at
tt, on the design before the clock generator was reordered). An imbalance of the two output resistances turns the input common-mode
current into a differential input, one of the terms of the CMRR (section
3.2, assumed 25 Ohm).

### 7.2 Clock duty tolerance

A duty error D - 0.5 of CHOP_CLK leaves a residue 2 (D - 0.5) Vos of the
modulated offset Vos at the averaged output. The port table's 50% +- 0.07%
keeps it near 3 uV at 3 sigma of the stage-1 offset in the model. Run sample
by sample at both duty edges, half the change reads 3.4 uV to 5.3 uV at
3 sigma (the larger at ss_cold) and at most 5.6 uV in one sample (recorded
runs document, section 7.2). The offset rows are run at 50.07% duty.

### 7.3 Power-down between samples

A measurement cycle asserts PD between samples, releases it and takes the
averaged output once READY is high. The analog supply draws below 4 nA in
power-down. Each wake costs 140 us to 160 us of supply current at 43 uA,
about 7 nC per sample, so the average current is set by the sample rate.
READY must be respected, because the ripple right after reset and the
settling of the loop make earlier averages unreliable.

### 7.4 Linear input range

The averaged gain stays within 0.1% of its value at 5 mV up to 40 mV, beyond
the linear range of +-15 mV given in the port table, and falls by 0.25% at
50 mV (section 5). The ripple of section 3.3 adds to the signal at the
outputs and at the inputs of the CMFB amplifier, so the port table's range
keeps room for the drained ripple at 3 sigma of the stage-1 offset, which
alone moves each output by up to 0.30 V.
