# Offset at the cold corner

## Failure

The offset bench with 30 mismatch samples at ss_cold gave a sigma of
25.3 uV and |mean| + 3 sigma of 81.0 uV, against 8 uV of sigma at tt
(`signoff sim signoff/mirrorchop.toml offset --corner ss_cold --samples 30`).
The output ripple of each sample measures its modulated offset, and it does
not predict the averaged offset (correlation 0.27 over the 30 samples), so
the duty residue at 50.07% is not the cause.

The overlap of c1 and c2 was suspected first, because for its 6.2 ns at
every edge all four folding-node switches short the two NMOS cascode
sources. It is a minor term. With no other mismatch, a 3.5 mV threshold
shift on one NMOS cascode gave 16.3 uV at tt and 22.4 uV at ss_cold, and
21.7 uV at ss_cold with the four overlap inverters at L=0.15. The two
samples worst at the cold corner moved from -47.7 uV to -45.8 uV and from
-52.1 uV to -39.2 uV with the shorter overlap, and by less than 5 uV at
exactly 50% duty.

The sources were separated by keeping the mismatch of one group of devices
at a time in a scratch copy of the deck (the kit scales each device's
mismatch by 1/sqrt(mult), and mult has no other effect, so a large mult
turns one device's mismatch off without moving the draws of the others).
These runs, like the shifted-threshold runs above, used scratch copies of
the deck that are not kept. In both worst samples three groups carried
almost all the offset. The stage-1 switches, the PMOS sources behind their
chopper, the input pair, the sinks, stage 2, the CMFB, the bias and clkgen
each gave less than 1 uV.

| Group with mismatch          | Sample 2 (uV) | Sample 17 (uV) |
|------------------------------|---------------|----------------|
| all devices                  | -47.7         | -52.1          |
| choppers and vgbias          | -33.6         | -33.7          |
| PMOS cascodes                | -14.1         | -18.4          |
| NMOS cascodes                | -9.1          | -10.7          |
| every other group            | below 1       | below 1        |

Inside the choppers, sample 2 gave -25.9 uV from the input chopper and
-1.1 uV from the feedback chopper, and -24.1 uV from the bottom-plate
discharge devices (MBD) alone. MBD is the smallest device of chopper_tg
(W=0.42 L=0.15, 13 mV of threshold sigma), and its gate is the phase
complement. clkgen drove the phase from its complement through one more
inverter, so the complement switched first at both edges. At turn-off it
rose while the phase still held the boost capacitor on the switch gate, so
MBD and the gate discharge started while the boosted gate and MBI were still
on. The charge that each edge left on the Cin plates then depended on the
threshold of MBD, with the same sign at every edge. In the waveform of
sample 2 at ss_cold the boost capacitor lost 0.14 V at each turn-off and took about
40 ns to recharge.

The cascode term is the conductance of the current sources at the chopped
nodes. A cascode's gate-source mismatch puts its source a few mV away from
the other one, the sink or source current changes with that voltage through
its output conductance, and the chopper carries this current to the same
cascode in both phases, so it stays at baseband. The input-referred
sensitivity is the source conductance over the input-pair gm. At ss_cold the
PMOS sources (MSRP, MSRN) sit at 0.26 V of Vsd against a Vdsat of 0.22 V,
which raises their gds from 0.13 uS at tt to 0.42 uS. A 3.5 mV shift on one
PMOS cascode gave 6.7 uV at tt and 24.2 uV at ss_cold, and 7.3 uV at
ss_cold with both PMOS cascode gates 80 mV lower.

## Fix

clkgen now drives each phase of the input and feedback choppers and its
complement through a cross-coupled NOR pair, so that the complement falls
before the phase rises and rises only after the phase has fallen. The
overlap of c1 and c2 comes from L=0.5 inverters in place of L=2, which
shortens it to the values in the clkgen document. The device count of clkgen
changed with the first step, so each attempt draws a new set of 30 samples
and only the statistics compare. The attempts at ss_cold are given in the
following table.

| Attempt                                      | Mean (uV) | Sigma (uV) | abs(mean) + 3 sigma (uV) |
|----------------------------------------------|-----------|------------|--------------------------|
| first circuit                                | -2.2      | 25.3       | 81.0                     |
| 1: ordered chopper drivers                   | 2.1       | 19.7       | 61.1                     |
| 2: as 1, overlap inverters at L=0.15         | 3.6       | 16.2       | 52.2                     |
| 3: as 1, overlap inverters at L=0.5          | 2.2       | 18.8       | 58.7                     |

Attempt 2 was not kept. Its overlap is 0.12 ns at tt at half of AVDD, which
leaves no room for the mismatch of the clkgen devices. In a scratch copy at
tt with the same 30 draws as the first circuit (the new gates placed after
the signal path so that no draw moved), 28 samples moved by less than
4 uV, one by 10 uV, and one did not settle after the reset release (period
averages of 46 uV, 60 uV, 58 uV and 1 uV against -6.4 uV before). The same
sample gave -5.9 uV with the ordered drivers and L=2, and -8.6 uV with
L=0.5.

A variant with two L=1 inverters in each feedback path of the ordered
pairs, which lengthens the gap between a phase and its complement, was run
only on the two worst samples of attempt 2 in a scratch copy. Both moved
away from zero (36.4 uV to 46.1 uV and -32.2 uV to -36.3 uV), so it was not
kept.

In those two samples the cascodes alone gave 23.6 uV and -25.6 uV, and the
choppers 12.1 uV and -2.4 uV, so the cascode term is what remains. Neither
clock change touches it. It needs more Vsd on the PMOS sources at ss_cold
(the run above with the cascode gates 80 mV lower cut it by a factor of 3.3)
or larger cascodes, which are changes to the stage-1 biasing. Until then the cold corner misses its design target of 50 uV. The best
figure, 52.2 uV, is that of attempt 2, which was not kept, and the clock of
attempt 3 gives 58.7 uV.

The three attempts differ by less than the scatter of the run itself. At
ss_cold the four averaged periods of one sample do not agree (median spread
between the highest and the lowest period average of 7.7 uV in the first
circuit and 4.6 uV in attempt 3, up to 43 uV), while at tt and ff_hot, with the clock of attempt 2, the
median spread is 0.03 uV. That spread was seen but not
traced, and it is part of every ss_cold figure above.

The offset bench with the clock of attempt 3 gave the following figures
(`signoff sim signoff/mirrorchop.toml offset --corner CORNER --samples 30`).

| Corner  | Mean (uV) | Sigma (uV) | abs(mean) + 3 sigma (uV) | Design target (uV) |
|---------|-----------|------------|--------------------------|--------------------|
| tt      | 1.5       | 7.9        | 25.3                     | 35                 |
| ss_cold | 2.2       | 18.8       | 58.7                     | 50                 |
| ff_hot  | 0.8       | 5.1        | 16.2                     | 50                 |

With the same 30 draws at tt, the first circuit gave a mean of -0.1 uV, a
sigma of 7.5 uV and 22.5 uV in a scratch run. The gain at ss_cold with the
clock of attempt 3 is 31.85 V/V
(`signoff sim signoff/mirrorchop.toml gain --corner ss_cold`).

## Result with the new stage 1

These figures were made with the first stage 1 and with the choppers' bodies
tied to the signal. The resized stage 1 gives the PMOS sources their
headroom at ss_cold (design note on the stage-1 cascode headroom), and the
untraced period-to-period spread was the simulator's tolerance (design note
on the numerical spread of the chopped transients). With both, the core
extracted and the clock of attempt 3, the offset rows of the CI run named in
the README give abs(mean) + 3 sigma of 29.7 uV at tt, 36.9 uV at ss_cold and
26.5 uV at ff_hot, so the cold corner now meets its design target of 50 uV.
