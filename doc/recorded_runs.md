# Recorded runs

## 1. Design

The runs with mismatch below are too long for CI and are recorded here.
They use the schematics of every block, the core included, and the fixed
seeds that signoff gives each sample, and they were run from the repository
root. Sections 2, 3 and 5 run the whole circuit, section 4 runs the
choppers with the clock generator, the bias and stage 1, and section 6 runs
chopper_tg alone. Section 7 runs the analog part with the core extracted, on
a seed set of the project's own.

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

## 4. Charge injection of the choppers

The injection deck drives the input chopper and the stage-1 switches from
clkgen at transistor level, with the bench-driven reset release of the other
decks and a clock duty of exactly 50%. The input chopper sits between the
balanced 5 kOhm bridge and the capbank, and a sense source in each bridge
arm carries the charge that every edge returns to the bridge. The virtual
grounds are held at the vcmi of vgbias by the bench, in place of the loop,
and the feedback chopper runs between the Cf plates and outputs held at vcmo.
Stage 1 takes its inputs from the same held virtual grounds and its bias from
the bias cell, with vcmfb tied to vbn, which balances the fold as the
common-mode loop does. Its outputs are held at 0.8 V, near the stage-2 gate
level, so that every charge that reaches o1p and o1n is measured as current.
The two switch blocks therefore share one transient without loading each
other. Four whole periods from 90 us, 20 us after the release, are measured,
and a 1 mV step across the stage-1 inputs at 172 us gives the input pair's gm
in the last period.

The offsets are referred to the bridge as follows.

- Input chopper. With the virtual grounds held, the charge on each Cin stays
  Cin (v_plate - vg), so the loop moves the output by Cin/Cf times the plate
  voltage in the frame demodulated by the stage-1 choppers. The input-referred
  offset is therefore the period average of s (v(cip) - v(cin)), with s = +1
  while c1 is above c2 and -1 otherwise.
- Stage-1 switches. The differential current into the held outputs is split
  in each half period into its settled level, the mean over the last 2 us,
  and the charge q of the edge above that level. The mean of the two settled
  levels is the unchopped mismatch of the cascodes, and half their difference
  is the modulated offset of the pair, the sinks and the PMOS sources. The
  injection current is I = (q_rise + q_fall)/T. The loop cancels it with a
  demodulated pair input of I/gm, which a bridge input of (Cin + Cf + Cp)/Cin
  x I/gm also gives. The factor is taken as 36/32, and gm is the signed
  transconductance in phase 1, so the sign is that of a bridge input.

The net differential charge dq that each edge returns to the bridge is also
printed, demodulated as for the plates. The simple conversion 2 dq fch (Rarm +
Ron) gives about a sixth of the plate figure, because the charge left on a
plate during the non-overlap counts in full and is not part of dq (design
note on the input-chopper charge model). The offset of the feedback chopper,
Cf/Cin times its demodulated plate average, stays below 0.05 uV at every
corner and is not tabulated.

The runs were made by

    signoff sim benches/curves/injection.toml injection --corner tt
    signoff sim benches/curves/injection.toml injection --corner ss_cold,ff_hot

with 30 mismatch samples at each corner and reltol 1e-4. The offsets
referred to the bridge are given in the following table, in uV.

| Corner  | Term                           | Samples | Mean (uV) | Sigma (uV) | abs(mean) + 3 sigma (uV) |
|---------|--------------------------------|---------|-----------|------------|--------------------------|
| tt      | input chopper                  | 30      | 0.10      | 1.35       | 4.15                     |
| tt      | stage-1 switches               | 30      | 0.02      | 0.23       | 0.70                     |
| tt      | unchopped cascodes (reference) | 30      | 0.77      | 6.34       | 19.78                    |
| ss_cold | input chopper                  | 30      | 0.32      | 1.60       | 5.13                     |
| ss_cold | stage-1 switches               | 30      | 0.04      | 0.36       | 1.11                     |
| ss_cold | unchopped cascodes (reference) | 30      | 1.20      | 9.43       | 29.50                    |
| ff_hot  | input chopper                  | 30      | 0.08      | 1.40       | 4.27                     |
| ff_hot  | stage-1 switches               | 30      | 0.01      | 0.16       | 0.50                     |
| ff_hot  | unchopped cascodes (reference) | 30      | 0.56      | 4.22       | 13.23                    |

The charge per edge and the stage-1 quantities behind these figures are given
in the following table, as mean and sigma over the 30 samples.

| Corner  | Input, dq per edge (fC) | Input, 2 dq fch (Rarm + Ron) (uV) | Stage 1, q rise (fC) | Stage 1, q fall (fC) | Stage 1, I (nA)   | gm (uS)      | Pair offset (mV) |
|---------|-------------------------|-----------------------------------|----------------------|----------------------|-------------------|--------------|------------------|
| tt      | -0.207 / 0.71           | -0.0629 / 0.216                   | -0.079 / 0.974       | 0.043 / 1.09         | -0.0018 / 0.02    | -100 / 3.41  | -0.0378 / 0.599  |
| ss_cold | -0.287 / 0.998          | -0.0871 / 0.303                   | -0.0978 / 1.2        | 0.0412 / 1.25        | -0.00283 / 0.0264 | -83.7 / 3.66 | -0.039 / 0.606   |
| ff_hot  | -0.136 / 1.28           | -0.0412 / 0.389                   | -0.0698 / 0.894      | 0.0469 / 1.08        | -0.00114 / 0.0186 | -128 / 3.45  | -0.0363 / 0.591  |

Both injection terms stay below 6 uV at |mean| + 3 sigma, and their means
are below 0.4 uV. The unchopped cascode term of the same runs is three to
six times larger (13 to 30 uV at |mean| + 3 sigma), against 29.7, 36.9 and
26.5 uV for the offset rows at tt, ss_cold and ff_hot in the results table
of the README. Note that this deck has no stage 2, no clock-duty error and
no extracted wiring, so its terms are not expected to add up to those rows. The figures were not checked against a transient of the
whole loop, because no run of the loop separates one injection term from the
others.

## 5. Offset ripple after the virtual-ground charge has drained

Right after the reset release the loop cancels the stage-1 offset Vos with a
charge on the virtual grounds, and the output carries a square ripple. The
loop holds vgp - vgn at -Vos in every half period, so the pseudo-resistors
carry a DC current and slowly change that charge. They stop once the area
that the settling of each edge leaves on the virtual grounds cancels Vos
over the period. The output is then a square wave with exponential edges of
amplitude A = Vos 2 pi GBW T/4, where GBW is the OTA's unity-gain frequency
and T the chopping period, and it approaches that amplitude with the time
constant R Ctot T/(4 tau) of the design note on the drain time, not with R
Ctot. With the pseudo-resistances of the vgbias document and the loop's own
tau (1.0 us at ff_hot and 1.5 us at tt) that is about 0.8 s at ff_hot and
3 min at tt, so no transient reaches it through the pseudo-resistors.

The settled_ripple deck reaches it through the bench. It lays the analog
part out flat, as in spice/analog.spice, so that the virtual grounds and
vcmi are nets of the deck, and it runs each sample twice. The first run is
the loop deck, a reset release on the 70 us edge with the bridge at +5 mV
and then -5 mV from 170 us, with 1e16 Ohm from each virtual ground to vcmi.
The second run puts 1.5 MOhm there, in parallel with the pseudo-resistors,
holds +5 mV to 450 us and -5 mV after, and averages from 370 us and 470 us.
The resistor adds a DC path only, and the settled state does not depend on
its value, because the drain stops where the average of vgp - vgn is zero
for any resistance. The resistance sets only how fast that state is reached
(about 60 us here), so the second run stands for the circuit after about a
second at ff_hot. At 50 kHz the resistor's 0.67 uS is a third of the
2.0 uS of Cin, but it carries only the settling transients of the virtual
grounds. Its gain error was measured in a run without mismatch, 31.882 V/V
open against 31.805 V/V drained (-0.24%), and is taken off the settled gain
in the table below. The junction leakage of the pseudo-resistors, which sets
a few millivolts of DC across them at ff_hot, is left out of both runs.

Vos is read in the first run from the settled level of vgp - vgn in each
half period, -Vos being the mean of the two phases. The GBW is 5.58 MHz, the
differential crossover of the loop at ff_hot (155 kHz, OTA document,
section 5) times Ctot/Cf of 36. Each figure below is per sample: the
ripple peak to peak and its square amplitude (half the step between the
settled levels of the two phases), the fill (mean distance from the
average over half the peak to peak, 1 for a square wave and 0.5 for a
triangle), the ratio of the settled square amplitude to Vos 2 pi GBW T/4,
the change of the ripple between the first two and the last two averaged
periods, the averaged gain from the +5 mV and -5 mV windows, and the
largest distance of either output from vcmo, which is the input that each
pair of cmfb_dda sees. The samples were run by

    signoff sim benches/curves/ripple.toml settled_ripple --corner ff_hot

with 10 mismatch samples at reltol 1e-4, and the run without mismatch by
`signoff sim benches/curves/ripple.toml settled_ripple_nominal --corner
ff_hot --samples 0`. The results are given in the following table.

| Sample | Vos (mV) | Released pp (mV) | Released square (mV) | Settled pp (mV) | Settled square (mV) | Fill | Ratio | Change | Gain, released | Gain, settled | Swing a side (mV) | Outputs (V)    |
|--------|----------|------------------|----------------------|-----------------|---------------------|------|-------|--------|----------------|---------------|-------------------|----------------|
| 1      | -0.464   | 40.2             | 15.0                 | 173.2           | 82.0                | 0.79 | 1.007 | 0.06%  | 31.898         | 31.896        | 140               | 1.116 to 1.369 |
| 2      | 0.269    | 20.5             | 5.5                  | 104.6           | 48.0                | 0.76 | 1.018 | 0.02%  | 31.865         | 31.867        | 127               | 1.143 to 1.384 |
| 3      | 0.080    | 11.5             | 0.3                  | 37.6            | 13.5                | 0.59 | 0.961 | -0.05% | 31.885         | 31.883        | 113               | 1.162 to 1.370 |
| 4      | 0.259    | 28.1             | 8.7                  | 99.6            | 44.8                | 0.75 | 0.987 | 0.02%  | 31.873         | 31.875        | 124               | 1.133 to 1.372 |
| 5      | 0.126    | 24.2             | 6.4                  | 53.7            | 21.2                | 0.65 | 0.964 | -0.04% | 31.873         | 31.871        | 115               | 1.156 to 1.372 |
| 6      | -1.489   | 120.1            | 56.3                 | 504.5           | 246.5               | 0.80 | 0.944 | 0.03%  | 31.879         | 31.883        | 230               | 1.067 to 1.486 |
| 7      | -0.102   | 24.5             | 6.4                  | 47.2            | 17.8                | 0.62 | 0.989 | 0.33%  | 31.886         | 31.891        | 100               | 1.168 to 1.356 |
| 8      | 1.274    | 92.3             | 42.0                 | 481.2           | 235.6               | 0.82 | 1.055 | 0.08%  | 31.882         | 31.892        | 222               | 1.046 to 1.478 |
| 9      | -0.742   | 54.0             | 21.3                 | 264.0           | 127.3               | 0.80 | 0.978 | 0.05%  | 31.899         | 31.899        | 157               | 1.114 to 1.414 |
| 10     | -0.658   | 60.1             | 25.6                 | 244.2           | 118.2               | 0.81 | 1.025 | 0.08%  | 31.869         | 31.873        | 151               | 1.105 to 1.395 |

The settled ripple is a square wave with exponential edges (fill 0.6 to
0.8), not a triangle, because the loop settles within about 3 us of each
edge. Its amplitude follows Vos 2 pi GBW T/4 within 6% (ratio 0.944 to
1.055, mean 0.993), and its peak to peak changes by at most 0.33% between
the first and the last two averaged periods, so the drain has settled. The
averaged gain is the same in both runs within 0.01 V/V. The ripple right
after the release is not a fixed multiple of Vos. Its square amplitude is
3.8 to 62.7 times Vos, because the release itself leaves a charge on the
virtual grounds and the run without mismatch already shows 11 mV of ripple
from the edges, so Vos is read from the virtual grounds rather than from
that ripple.

The ten samples reach |Vos| = 1.49 mV at most, below 3 sigma. The settled
state at larger offsets was therefore run without mismatch, with the drain
returned to vcmi + vdrain/2 on vgp and vcmi - vdrain/2 on vgn. The drain
then stops where the average of vgp - vgn is vdrain while the loop holds it
at zero in each half period, which is the settled state of a part whose Vos
is vdrain. The runs were made by

    signoff sim benches/curves/ripple.toml settled_ripple_nominal --corner ff_hot --samples 0 --at vdrain=-2m,2m
    signoff sim benches/curves/ripple.toml settled_ripple_nominal --corner ff_hot --samples 0 --at vdrain=3m

The results are given in the following table, with the gain corrected for
the drain as above.

| vdrain  | Settled pp (mV) | Settled square (mV) | Ratio | Fill | Gain, settled | Swing a side (mV) | Outputs (V)    |
|---------|-----------------|---------------------|-------|------|---------------|-------------------|----------------|
| -2 mV   | 709.6           | 347.1               | 0.990 | 0.81 | 31.895        | 265               | 0.992 to 1.514 |
| +2 mV   | 709.6           | 347.1               | 0.990 | 0.81 | 31.893        | 277               | 0.979 to 1.526 |
| +3 mV   | 1048.6          | 512.8               | 0.975 | 0.81 | 31.978        | 364               | 0.893 to 1.609 |

The sigma of Vos at ff_hot is 0.59 mV over the 30 samples of section 4
(the pair offset) and 0.75 mV over the ten samples above, so 3 sigma is 1.8
to 2.2 mV. Interpolated between the run without mismatch (99 mV a side) and
the rows above, each output then moves 0.26 to 0.30 V from vcmo. That is
beyond the +-0.2 V a side over which cmfb_dda is linear within 1.7 mV (OTA
document, section 6), and at the +-0.3 V where its error at ff_hot is
2.1 mV.
The averaged gain stays within 31.68 to 32.32 V/V in every sample and in
every run of the table, up to the +3 mV row. The outputs stay between 0.89
and 1.61 V on the 1.98 V supply. The settled state is reached only after
about a second of running at ff_hot (minutes at tt), and every wake-up
starts again from the released state.

## 6. Chopper on-resistance with mismatch

The on-resistance of switch 1 of chopper_tg at mid-rail (the deck
benches/curves/chopper_ron.sp of the chopper document, section 4) was run
with 30 mismatch samples at each corner by

    signoff sim benches/curves/chopper_mismatch.toml chopper_ron --corner tt --samples 30
    signoff sim benches/curves/chopper_mismatch.toml chopper_ron --corner ss_cold,ff_hot --samples 30

at reltol 1e-3, the configuration's default. The spread of each switch is
given in the following table. The model takes the sigma for the switch term
of its CMRR.

| Corner  | Ron, least | Ron, greatest | Sigma   |
|---------|------------|---------------|---------|
| tt      | 515 Ohm    | 548 Ohm       | 9.0 Ohm |
| ss_cold | 535 Ohm    | 583 Ohm       | 9.7 Ohm |
| ff_hot  | 466 Ohm    | 502 Ohm       | 8.7 Ohm |

## 7. Offset on a seed set of the project's own

The offset rows of CI draw signoff's own seeds. The runs of this section use
`--seed 4242`, whose samples have the seeds 42420001 to 42420030 and which CI
does not draw, through the configuration benches/curves/offset.toml. That
configuration holds the offset bench of sign-off, the same deck with a 25 kHz
clock, and a copy that records the plates and virtual grounds, all with the
core extracted.

### 7.1 Before the repairs

With the clkgen and core of the earlier drawing, the 30 samples at ss_cold
gave a mean of -0.7 uV and a sigma of 17.2 uV, so abs(mean) + 3 sigma was
52.3 uV, against the specification's 50 uV; the largest sample was
-28.5 uV (`signoff sim signoff/mirrorchop.toml offset --corner ss_cold --samples 30
--seed 4242`).

The first ten samples were split into terms by three more runs of the same
draws: the other duty edge (`--at clock_high=9.986u`), a 25 kHz clock (bench
offset_slow_clock) and a 10 Ohm bridge (`--at rarm=5`), read by
tools/offset_split.py (`make offset_split` runs all four). Charge left by
the chop edges scales with the clock frequency, the duty residue and the
baseband mismatch of the cascodes and stage 2 do not, and only the part that
the bridge's arm resistance returns falls with a 10 Ohm bridge. The sigmas
over the ten samples were as follows.

| Run or term                                  | Sigma (uV) |
|----------------------------------------------|------------|
| offset bench, 50.07% duty, 5 kOhm bridge     | 14.9       |
| the same draws with a 10 Ohm bridge          | 7.5        |
| the same draws at 25 kHz                     | 9.2        |
| duty residue, half the change between edges  | 2.1        |
| bridge term, the change to a 10 Ohm bridge   | 15.9       |

The bridge term alone was larger than the whole offset because it was
correlated against the baseband term of the same draws (-4.99 and 25.00 uV
in sample 42420008, 18.87 and -19.67 uV in sample 42420006). The duty
residue was the smallest term, within the 5 uV of the offset budget.

The deck benches/curves/offset_edges.sp recorded the plates and virtual
grounds of the first three samples. In sample 42420003 (-26.1 uV) the plates
and virtual grounds floated together for 45 ns at each phase-1 to phase-2
edge, fell by 70 mV in common mode and opened a differential of 4.2 mV on
the plates. The demodulated area of the plate difference around the edges,
-2.8e-10 V s and +2.0e-10 V s to +2.5e-10 V s at the two kinds of edge, is
the sample's offset when averaged over the 20 us period. With a 10 Ohm
bridge the same sample gave -1.1 uV. The floating island is D1 of the design
review, which clkgen now avoids (clkgen document, section 1).


### 7.2 After the repairs

With the clock generator that breaks the feedback chopper only after the
input chopper has made, the redrawn core with the MGU cascode and the parks
of stage 1, the 30 samples of the seed set were run at the three corners and
the slow hot crossing (ss, 1.62 V, 85 C, res and cap high, the corner ss_hot
of the curve configurations), each at both duty edges of the port table, by
`make offset_seeds`:

    signoff sim benches/curves/offset.toml offset --corner tt,ss_cold,ff_hot,ss_hot -j 8 \
      --samples 30 --seed 4242 --at clock_high=10.014u,9.986u

The results are given in the following table, against the design target of
35 uV at tt and 45 uV elsewhere. Every one of the eight sets meets it.

| Corner  | Duty   | Mean (uV) | Sigma (uV) | abs(mean) + 3 sigma (uV) | Largest sample (uV) |
|---------|--------|-----------|------------|--------------------------|---------------------|
| tt      | 50.07% | -2.34     | 7.06       | 23.5                     | -15.4               |
| tt      | 49.93% | -1.69     | 7.03       | 22.8                     | -14.9               |
| ss_cold | 50.07% | -3.00     | 9.75       | 32.2                     | -18.4               |
| ss_cold | 49.93% | -2.55     | 9.68       | 31.6                     | -20.0               |
| ff_hot  | 50.07% | -1.93     | 5.40       | 18.1                     | -12.1               |
| ff_hot  | 49.93% | -1.26     | 5.31       | 17.2                     | -11.7               |
| ss_hot  | 50.07% | -2.93     | 8.63       | 28.8                     | -17.9               |
| ss_hot  | 49.93% | -2.30     | 8.63       | 28.2                     | -17.4               |

Half the change of each sample between the two duty edges is its duty
residue. Its sigma is 1.13 uV at tt, 1.77 uV at ss_cold, 1.13 uV at ff_hot
and 1.10 uV at ss_hot, and the largest single sample is -5.62 uV at ss_cold.
At 3 sigma this is 3.4 uV to 5.3 uV, against the model's duty term of about
3.0 uV (model document, section 4) and the 5 uV of the offset budget, which
ss_cold passes by 0.3 uV at 3 sigma. The split of section 7.1 was not
repeated on this design.

### 7.3 A second seed and CI's seeds at ss_cold

The offset rows of the CI run of commit 436e094 drew signoff's own seeds and
gave 34.2 uV at tt, 47.6 uV at ss_cold, 26.9 uV at ff_hot and 43.2 uV at ss
with 85 C (sigma 10.5, 14.7, 8.3 and 13.3 uV), about 1.5 times the sigma of
seed 4242 at every corner, because each row draws the same 30 samples. A
second seed of the project's own at ss_cold,

    signoff sim benches/curves/offset.toml offset --corner ss_cold -j 8 --samples 30 --seed 777

gave a mean of -5.0 uV and a sigma of 11.0 uV, so abs(mean) + 3 sigma of
38.1 uV, with the largest sample at -33.3 uV. The three sets of 30 at
ss_cold therefore read 32.2 uV, 38.1 uV and 47.6 uV. Two of them meet the
design target of 45 uV and all three the specification's 50 uV, and the
spread between them is what 30 samples leave of a sigma near 12 uV.
