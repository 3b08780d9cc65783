# Crossings of the corners

## 1. Runs

The sign-off corners are tt, ss_cold and ff_hot. Each block's shortest bench
was also run once, outside CI, at the crossings that the specification's
ranges allow. They are defined in benches/curves/corners.toml and given in
the following table.

| Crossing      | Process | AVDD   | DVDD   | Temperature | Resistors and capacitors |
|---------------|---------|--------|--------|-------------|--------------------------|
| ss_hot        | ss      | 1.62 V | 1.62 V | 85 C        | high                     |
| ff_cold       | ff      | 1.98 V | 1.98 V | -40 C       | low                      |
| ff_low        | ff      | 1.62 V | 1.62 V | 85 C        | low                      |
| ss_cold_rclow | ss      | 1.62 V | 1.62 V | -40 C       | low                      |
| ff_hot_rchigh | ff      | 1.98 V | 1.98 V | 85 C        | high                     |
| ss_cold_dvdd  | ss      | 1.62 V | 1.52 V | -40 C       | high                     |

Every run below used the schematics of every block, the core included, except
the start-up runs of section 3. The whole-circuit, OTA, bias and vgbias runs
were made before the clock generator was reordered, the chopper gained its
second gate-discharge cascode and the power-down parks were added, and they
have not been repeated on the present netlists. The start-up runs were made on
the present netlists with the core extracted. The clkgen and chopper Ron runs
were repeated after those changes (clkgen and chopper documents). The crossing
ff_hot_rchigh is now also a corner of the sign-off configuration, where every
row without a corners key runs. The OTA runs were made with the earlier 7 x 7
um boost capacitor of chopper_tg, which is open at the operating point that
those two DC benches take. Each command was run from the repository root with
the crossings as a comma-separated list after `--corner`, and each figure was
read from the printed line of that crossing.

## 2. Whole circuit

The gain, noise and stability benches of the sign-off were run with
`signoff sim benches/curves/loop.toml gain noise stability --corner
CROSSINGS`. Their results are given in the following table, with the
specification's limits (gain 31.68 to 32.32 V/V, noise 45 nV/rtHz, margins 55
degrees) and the design targets (noise 40 nV/rtHz, margins 60 degrees). Both
chopper phases gave the same margins.

| Crossing      | Gain (V/V) | Output common mode against 7/11 AVDD | Noise (nV/rtHz) | DM margin | DM unity gain | CM margin | CM unity gain |
|---------------|------------|--------------------------------------|-----------------|-----------|---------------|-----------|---------------|
| ss_hot        | 31.822     | -2.1 mV                              | 36.3            | 86.7 deg  | 82 kHz        | 70.4 deg  | 161 kHz       |
| ff_cold       | 31.893     | -6.3 mV                              | 25.0            | 85.8 deg  | 151 kHz       | 67.1 deg  | 279 kHz       |
| ff_low        | 31.874     | 2.5 mV                               | 31.2            | 85.4 deg  | 143 kHz       | 65.3 deg  | 261 kHz       |
| ss_cold_rclow | 31.884     | 5.3 mV                               | 24.8            | 85.5 deg  | 150 kHz       | 64.4 deg  | 275 kHz       |
| ff_hot_rchigh | 31.846     | -3.8 mV                              | 37.5            | 87.0 deg  | 78 kHz        | 72.2 deg  | 158 kHz       |
| ss_cold_dvdd  | 31.850     | -2.4 mV                              | 29.3            | 86.9 deg  | 82 kHz        | 70.0 deg  | 162 kHz       |

These runs are at the reltol of 1e-4 of the curve configuration. Every
crossing meets the rows and the targets. Two crossings missed the noise
row in the first circuit, 49.4 nV/rtHz at ss_hot and 51.4 nV/rtHz at
ff_hot_rchigh, where the bias current is lowest for its process and the
folding sinks dominated. The stage-1 fold that fixed them is described in the
OTA document. The ss_hot case is kept as the row input_noise_slow_hot.
The ff_hot_rchigh case is a corner of the sign-off configuration of its own,
and the row input_noise_fast_rchigh, limited to it, keeps the case in CI.

## 3. Bias and virtual-ground bias

The bias cell and vgbias were run with `signoff sim benches/curves/bias.toml
bias_outputs vgbias_pseudo --corner tt,ss_cold,ff_hot,CROSSINGS`, and the
start-up with `signoff sim benches/curves/bias.toml startup --corner
tt,ss_cold,ff_hot,CROSSINGS`, whose bench holds the bias cell inside the
analog part with the core extracted. The start-up time is the later of the
settling after the supply ramp and after the enable (row bias_startup,
20 us), the unit current is that of one vbp unit at the end of the start-up
run, and the tail margin is Vsd minus Vdsat of the vcmi replica's tail,
which carries the same current density as the stage-1 tail.

| Corner        | Start-up (us) | Unit current (uA) | vcmi (V) | Tail margin (mV) |
|---------------|---------------|-------------------|----------|------------------|
| tt            | 7.60          | 1.007             | 0.205    | 278              |
| ss_cold       | 8.56          | 0.664             | 0.144    | 132              |
| ff_hot        | 7.02          | 1.516             | 0.281    | 371              |
| ss_hot        | 8.68          | 0.953             | 0.220    | 149              |
| ff_cold       | 6.30          | 1.011             | 0.176    | 423              |
| ff_low        | 5.53          | 1.405             | 0.258    | 55               |
| ss_cold_rclow | 5.92          | 1.022             | 0.164    | 42               |
| ff_hot_rchigh | 8.28          | 0.907             | 0.225    | 550              |
| ss_cold_dvdd  | 8.56          | 0.664             | 0.144    | 132              |

The bias starts within 8.7 us everywhere. The unit current moves from -34%
(ss_cold) to +51% (ff_hot) around tt, and the rows that it sets are met at
both extremes and at every crossing (OTA document, section 9). The tail keeps
only 42 mV and 55 mV above Vdsat at ss_cold_rclow and ff_low, where a large
current meets a low supply. It stays in saturation, and every row is met
at both crossings, so the case is recorded here rather than kept as a row.
A larger bias current at the low supply is what would use it up.

## 4. Chopper, clocks and OTA

The chopper's on-resistance was measured with `signoff sim
benches/curves/chopper.toml chopper_ron --corner CROSSINGS` and on the drawn
core as the core document (section 5) describes. clkgen's phases were run
with `signoff sim benches/curves/chopper.toml clkgen_phases --corner
CROSSINGS`, and the OTA's operating point and CMFB sweep with `signoff sim
benches/curves/ota.toml ota_op dda_sweep --corner CROSSINGS`. Ron is the
largest over the input range, on the schematic and then drawn. The
non-overlap is that of the input chopper (the feedback chopper's agrees
within 0.2 ns, and it breaks 0.42 ns to 0.91 ns after the input chopper
makes), the overlap is that of c1 and c2, and the OTA margin is the
smallest Vds minus Vdsat of any stage-1, stage-2 or CMFB device.

| Crossing      | Ron, schematic | Ron, drawn | Non-overlap | Overlap | clkgen state errors | Smallest OTA margin   | CMFB error at +-0.4 V |
|---------------|----------------|------------|-------------|---------|---------------------|-----------------------|-----------------------|
| ss_hot        | 0.768 kOhm     | 0.87 kOhm  | 17.9 ns     | 0.68 ns | 0                   | 103 mV (MSKN)         | 1.31 mV               |
| ff_cold       | 0.371 kOhm     | 0.35 kOhm  | 5.1 ns      | 0.31 ns | 0                   | 116 mV (MSCN)         | 1.02 mV               |
| ff_low        | 0.613 kOhm     | 0.68 kOhm  | 10.4 ns     | 0.50 ns | 0                   | 53 mV (MT)            | 1.47 mV               |
| ss_cold_rclow | 0.575 kOhm     | 0.74 kOhm  | 12.0 ns     | 0.71 ns | 0                   | 41 mV (MT)            | -1.70 mV              |
| ff_hot_rchigh | 0.488 kOhm     | 0.46 kOhm  | 9.1 ns      | 0.35 ns | 0                   | 123 mV (MSCN)         | 0.89 mV               |
| ss_cold_dvdd  | 0.561 kOhm     | 0.66 kOhm  | 14.7 ns     | 0.71 ns | 0                   | 75 mV (MB2)           | -0.14 mV              |

The chopper stays below 1 kOhm at every crossing, drawn and on the schematic
(the chopper Ron of ss_cold_dvdd is that of ss_cold, because the chopper cell
has no DVDD). clkgen keeps its order and reset release everywhere, with the
shortest non-overlap at ff_cold. Every OTA device stays in saturation. The
tail MT (section 3) and the vcmo-side CMFB devices MA2 and MB2, 68 mV at
ss_cold_rclow and 75 mV at ss_cold, have the least margin.
