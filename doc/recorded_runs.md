# Recorded runs

## 1. Design

Two runs of the whole circuit with mismatch are too long for CI and are
recorded here. Both use the schematics of every block, the core included,
and the fixed seeds that signoff gives each sample, and both were run from
the repository root.

## 2. Wake-up with mismatch at ss_cold

The wake bench releases PD just after a clock edge with a 1 mV bridge and
measures the time to an averaged output within 1% of final. It was run with
30 mismatch samples at ss_cold by

    signoff sim benches/curves/loop.toml wake --corner ss_cold --samples 30

The results are given in the following table, against the 250 us of
wake_up_time.

| Run                           | Settling, least | Settling, greatest  | READY after PD | Average at READY against final |
|-------------------------------|-----------------|---------------------|----------------|--------------------------------|
| reltol 1e-3 (ngspice default) | 145.4 us        | 250.5 us (sample 9) | 159.9 us       | 0.38% at most                  |
| reltol 1e-4                   | 145.2 us        | 155.2 us            | 159.9 us       | 0.07% at most                  |

The first run met the limit in 29 samples. In sample 9 the output reached
its final level at about 150 us like the others, and the 250.5 us came from
period averages that moved by 1% of the output through the simulator's
tolerance (design note on the numerical spread of the chopped transients).
The second run, at the reltol of the sign-off configurations, is the one
that counts. There sample 9 settles at 153.3 us, and every sample meets the
design target of 200 us. Ten of its samples at ss_cold, sample 9 among them, are the own
row wake_up_time_mismatch.

## 3. Reset release with mismatch

The reset_release deck holds the bridge at 5 mV, releases reset from the
bench on the 70 us clock edge and averages the output over four whole
periods from 90 us. If reset left the bridge voltage on Cin, the output would
alternate between zero and 64 times the input, 320 mV peak to peak. It was
run with 30 mismatch samples at tt and at ss_cold by

    signoff sim benches/curves/loop.toml reset_release --corner tt,ss_cold --samples 30

at the default reltol, before the sign-off configurations moved to 1e-4,
and with the earlier 7 x 7 um boost capacitor of chopper_tg. The results are
given in the following table.

| Corner  | Averaged output        | Ripple, peak to peak |
|---------|------------------------|----------------------|
| tt      | 159.1 to 159.7 mV      | 13.4 to 119.1 mV     |
| ss_cold | 158.5 to 160.2 mV      | 13.9 to 210.7 mV     |

Every sample averages to within 1% of 32 times the input, so the equalised
Cin plates leave no alternating output. The ripple is the modulated offset
of each sample, which is largest at ss_cold.
