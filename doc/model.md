# Model of errors and noise

## 1. Design

The model in model/ computes the closed-loop gain, the offset, the chopped
ripple, the noise of the averaged output and the CMRR of mirrorchop from
parameters that its own block runs measure at the corner being judged. Each
effect is one function of model/equations.py, written with the symbols of
the architecture document. The command bench `model` (model/bench.py) runs
the blocks through the header and netlist that signoff gives it, evaluates
the equations, makes its own transistor gain run at the same corner and
prints the figures. The row model_gain_agreement compares the model's gain
with that run, the row model_gain holds the model's gain to the
specification's 1%, and the stretch row cmrr_50hz reads its CMRR.

## 2. Equations

### 2.1 Gain

The averaged gain for a DC input is

    G = (Cin / Cf) x 1 / (1 + 1 / (A0 beta)) x (1 - 4 fch (Rs/2 + Ron) Cin) x (1 + 4 fch td)

with beta = Cf / (Cin + Cf + Cp). Cin and Cf are the sums of the MIM units
that the netlist's capacitor bank holds on each side, each unit
Ca (W + dw)(L + dw) with the kit's Ca and dw at the corner, so that units of
unequal size carry their edge term. Cp is the rest of the capacitance at a
virtual ground, taken from the feedback factor that the AC run measures. The
last factor is the bridge sampling term: after each flip the input plates
recharge through the source and the switch, and the chop-period average loses
that transient's area. Rs is the bridge's differential source resistance
(5 kOhm) and Ron the input chopper's on-resistance. The last factor comes
from the order of the choppers: the feedback chopper makes td after the
input chopper, and for that time the input has flipped and the feedback has
not, so the loop drives the output outward and returns it within one
closed-loop time constant. Twice a period this adds 4 fch td of the output.
td is measured in the injection run from each make of an input-chopper phase
to the make of its feedback phase.

### 2.2 Offset

The offset is abs(mean) + 3 sigma of independent terms:

| Term                         | Equation                                               |
|------------------------------|--------------------------------------------------------|
| chopper charge injection     | mean from the injection run, sigma from its gate-step runs (section 3) |
| cascode mismatch             | sigma(Vt) of the cascode units times the conductance of the devices that feed their sources, over gm of one input side |
| stage-2 mismatch             | sigma of the stage-2 input offset over the stage-1 gain A1 |
| clock duty residue           | 2 (D - 0.5) Vos, with D - 0.5 = 0.07%                   |

Vos is the offset of the modulated devices (input pair, NMOS sinks, PMOS
sources), sum of (gm sigma(Vt))^2 over gm of one side, with sigma(Vt) the
kit's sw_mm_vth0 over sqrt(W L) of each unit. The pair cascodes isolate the
pair's drains, so only the sinks feed the NMOS cascodes.

### 2.3 Chopped ripple

Right after reset the virtual grounds hold the charge that cancels Vos, and
the output carries a square wave of amplitude Vos (Cin + Cf + Cp) / Cf. The
pseudo-resistors then drain that charge until the area that the settling of
each chopping edge leaves on the virtual grounds cancels Vos over the
period. The output is then a square wave with exponential edges of amplitude
Vos 2 pi GBW T/4, where GBW is the OTA's unity-gain frequency and T the
chopping period. The model prints both peak to peak at 3 sigma of Vos. The
drained state takes about a second at ff_hot and minutes at tt to reach, and
every wake-up starts again from the released state.

### 2.4 Noise under chopping

The .noise run gives every device's output noise, split by ngspice into
flicker and the rest, and the model refers each to the input. White noise
passes the choppers unchanged. A flicker source behind the demodulation (the
cascodes, stage 2, the CMFB and the bias) stays at baseband, and one ahead
of it (the input pair, the sinks, the sources and vgbias) is moved to the odd
harmonics of fch, so that the baseband sees

    S(f) = sum over odd n of (2 / pi n)^2 [Sf(n fch - f) + Sf(n fch + f)]

Each flicker spectrum is fitted as k f^-alpha from 100 Hz to 1 MHz. The
average over one chopping period weights the result with sinc^2(f T). The
bench writes the spectrum from 0.01 Hz to 25 kHz to model_spectrum.txt.

### 2.5 Common-mode rejection

Each term is the input-referred differential per volt of input common mode,
with every mismatch at 3 sigma, and the terms add in amplitude:

| Term                          | Equation                                                     |
|-------------------------------|--------------------------------------------------------------|
| bridge source imbalance       | 2 pi f Ccm dRs, dRs = 25 Ohm (1% of 2.5 kOhm)                 |
| chopper switch mismatch       | 2 pi f Ccm sigma(Ron), the baseband half of the two phases    |
| input-capacitor mismatch      | (dC/C) (Ccm / Cin) x r(f), dC/C from the kit's MIM matching   |
| drawn asymmetry               | (abs(d1 + d2) / 2 + abs(d1 - d2) / 2 x r(f)) / G              |
| pair mismatch                 | the same with d1 and d2 taken as their change for a one-sigma threshold step of one input side |
| OTA common mode               | abs(vgcm) gt / (2 gm) (m_ahead r(f) + m_behind)               |

Ccm is the common-mode capacitance that an input pin drives, measured by the
AC run. An error that arises behind the input chopper and ahead of the
demodulation leaves the output at fch and is removed by the period average to
its residue r(f) = 4 sin^2(w T/4) / (w T), about pi f T / 2. d1 and d2 are the
differential output per volt of common mode that the held loop itself
measures in phase 1 and phase 2, and G the closed-loop gain. What both phases
share is not modulated and passes at baseband, and it sets the floor of the
curve at low frequency. What changes sign with the phase is an asymmetry at
the virtual grounds (about 0.3 fF in the drawn core, against Cin), and only
its residue is left. The pair term repeats that reading with the input pair's
threshold moved by its sigma, because the pair's gate capacitance is the
largest random capacitance at a virtual ground. In the OTA term vgcm is the
common mode at the pair's gates, gt the tail's output conductance and gm the
transconductance of one side, so that gt/(2 gm) is the common-mode current of
the pair against its differential current. m_ahead and m_behind are the
relative current mismatches of the modulated devices and of the cascodes and
stage 2 (3 sigma of their offsets times gm/Id of the pair). The common-mode
dependence of the choppers' injection is not modelled.

## 3. Block runs

The bench runs five decks in its signoff folder, each with the extracted
core and the schematics of the other blocks, as given in the following
table. The first four are in model/decks. The gain run is the core
configuration's loop bench, benches/loop.sp, written out with the header and
netlist that signoff gives the model at that corner.

| Deck               | Circuit                                               | Parameters                           |
|--------------------|-------------------------------------------------------|--------------------------------------|
| ota_ac.sp          | signal path, choppers held, loop broken at the feedback chopper | A(f), beta, A1, Ccm, Ron     |
| operating_point.sp | the same circuit, operating point                     | gm, gds, Id of every stage-1 and stage-2 device |
| noise.sp           | signal path with the bridge, choppers held            | noise of every device, 50 Hz to 5 MHz |
| injection.sp       | core with clkgen, bias and vgbias, virtual grounds and stage-1 outputs held, bridge on the input chopper | injection offsets of the input chopper and stage-1 switches, td |
| benches/loop.sp    | analog part, reset released from the bench, +-5 mV    | the transistor gain                  |

A0 and GBW come from a one-pole fit of the low band of A(f),
1/|A|^2 = 1/A0^2 + f^2/GBW^2. Ron is the voltage step across the input
chopper for a 1 uA step out of each plate. The held-gate sources reach the
chopper gates by the extracted core's flattened names, as signoff does for its
own decks.

A command bench gets no mismatch draw, so each spread is a sensitivity times
the kit's threshold sigma. The bench writes a copy of the netlist in which
one device of each kind has its gate behind a voltage source of its own
parameter (model/netlist.py), and runs ota_ac.sp and injection.sp again with
one of them at 10 mV. The devices are, in switch 1 of the input chopper, MN
and MP and the three bootstrap devices whose thresholds move the charge that
each edge leaves on the plate (MBD, MGD and MPU), the stage-1 switches SNP1
and SPP1, and every finger of M1P. A spread is the root sum of squares of the
changes per volt times each device's sigma, sw_mm_vth0 / sqrt(W L) times the
geometry factor of the kit's delvto expression (1.83 for a 2 x 0.15 um
nfet_01v8, 4.15 for 0.42 x 0.15 um), over the four switches of a chopper. The
stepped injection runs stop after the first measured period and refer the
stage-1 figure with the gm of the run without steps. The pair step is one
sigma of M1P, and its change of the common-mode reading is the pair term of
section 2.5.

## 4. Results

The model bench ran in the CI run of commit 436e094 at the four corners of
the sign-off configuration (`signoff sim signoff/mirrorchop.toml model
--corner tt,ss_cold,ff_hot,ff_hot_rchigh` gives the same). Its gains are given
in the following table.

| Corner        | Model gain | Transistor gain | Agreement | Sampling term | Make delay | Delay term | Ron     | Cp     | GBW      |
|---------------|------------|-----------------|-----------|---------------|------------|------------|---------|--------|----------|
| tt            | 31.949     | 31.943          | 0.020%    | 0.379%        | 11.1 ns    | 0.222%     | 463 Ohm | 685 fF | 3.95 MHz |
| ss_cold       | 31.968     | 31.964          | 0.013%    | 0.437%        | 16.9 ns    | 0.339%     | 503 Ohm | 719 fF | 2.94 MHz |
| ff_hot        | 31.950     | 31.946          | 0.013%    | 0.325%        | 8.4 ns     | 0.168%     | 404 Ohm | 678 fF | 5.72 MHz |
| ff_hot_rchigh | 31.929     | 31.926          | 0.009%    | 0.422%        | 10.1 ns    | 0.203%     | 404 Ohm | 646 fF | 2.81 MHz |

The loop-gain term is below 0.001% at every corner (A0 above 130 dB), so the
sampling term and the delay term carry the gain error. Without the delay
term the model would read 0.17% to 0.34% below the transistors, and at
ss_cold it would miss the agreement row.

The offset terms are given in the following table (uV, sigma unless
stated).

| Corner        | Modulated Vos | Cascodes | Stage 2 | Input chopper | Stage-1 switches | Duty residue, 3 sigma | abs(mean) + 3 sigma |
|---------------|---------------|----------|---------|---------------|------------------|-----------------------|---------------------|
| tt            | 710           | 6.69     | 0.12    | 1.34          | 0.012            | 2.98                  | 20.7                |
| ss_cold       | 715           | 9.32     | 0.17    | 1.47          | 0.074            | 3.00                  | 28.5                |
| ff_hot        | 705           | 4.55     | 0.08    | 1.33          | 0.018            | 2.96                  | 14.6                |
| ff_hot_rchigh | 714           | 6.49     | 0.16    | 1.49          | 0.016            | 3.00                  | 20.2                |

The spreads from the gate steps were checked against the recorded mismatch
runs of the schematic chopper (recorded runs document, sections 4 and 6). The
input chopper's sigma, 1.33 uV to 1.49 uV, agrees with the recorded 1.35 uV
to 1.60 uV. On the earlier drawing, before MGU was added, six scratch runs of
the model's own injection deck with every device's mismatch on gave 1.7 uV at
tt, and a 10 mV step on MBD moved the figure 2.7 times as much as one on MN,
with a sigma of 55 mV for MBD against 11 mV for MN, so the bootstrap devices
carry most of the spread. The stage-1 switches read 0.01 uV to 0.07 uV
against the recorded 0.16 uV to 0.36 uV, and the switch resistance 2.5 Ohm
to 6.9 Ohm against 8.7 Ohm to 9.7 Ohm, because the steps reach only the
switch devices and ota_ac.sp holds the boosted gate with a source, so the
spread that the bootstrap devices give the gate level is left out. Both
terms are small against the total (the switch resistance sets a CMRR term
above 170 dB). The cascode sigma agrees with the unchopped term of the
injection runs (6.34, 9.43 and 4.22 uV) within 8%. The drained ripple of ten
samples at ff_hot is 0.92 to 1.03 times the settled term (section 5 of the
same document).

The model's offset, 14.6 uV to 28.5 uV, lies below the offset rows of CI
(26.9 uV to 47.6 uV) and within those of the project's own seed set
(18.1 uV to 32.2 uV, recorded runs document, section 7.2). The rows also
contain the edge charge returned through the bridge, the rectified ripple of
stage 2 and the CMFB and the extracted wiring, which the model leaves out.

The CMRR terms at 50 Hz are given in the following table (dB).

| Corner        | Total | Floor (0.1 Hz) | Source | Switch | Capacitors | Drawn asymmetry | Pair mismatch | OTA  |
|---------------|-------|----------------|--------|--------|------------|-----------------|---------------|------|
| tt            | 124.7 | 133.1          | 172.7  | 179.1  | 151.9      | 158.9           | 130.9         | 131.9 |
| ss_cold       | 105.9 | 115.9          | 172.0  | 173.6  | 152.3      | 160.0           | 109.5         | 115.4 |
| ff_hot        | 108.1 | 137.9          | 170.4  | 181.1  | 148.3      | 157.7           | 108.5         | 139.6 |
| ff_hot_rchigh | 122.8 | 139.7          | 169.6  | 180.2  | 150.0      | 160.0           | 124.5         | 141.7 |

The pair's mismatch at the virtual grounds and, at ss_cold, the OTA term set
the CMRR at 50 Hz, 106 dB at the lowest against the stretch row's 100 dB. The
earlier figure of 147 dB to 151 dB had left out the measured reading and the
pair. The injection term of section 6, about 115 dB, is not in these figures.

The noise, ripple and CMRR figures are in the datasheet, sections 3.2 and
3.3.

## 5. Tests

tests/test_model.py checks the equations and the readers with known
answers: an ideal OTA gives exactly Cin/Cf, a zero source resistance removes
the sampling term and a 5 kOhm one takes 0.32% at 6.4 pF, a doubled Cf halves
the gain, a 10 ns make delay adds 0.2%, a flicker corner far below fch leaves
the white level while the same source behind the demodulation raises it
sixfold, the drawn-asymmetry term keeps a shared reading whole and leaves the
residue of an alternating one, the gate steps reach one switch and every
pair finger, the kit's geometry factor is read from a delvto expression, and
a missing or garbled block output, deck parameter or kit file fails.

## 6. Limitations

The noise is an estimate from .noise with the choppers held, because ngspice
has no periodic noise analysis, and the chopping is applied to it by the
equations of section 2.4. The offset terms that need mismatch come from the
kit's matching coefficients times sensitivities of nominal runs, not from
mismatch samples, and cover only the devices named in section 3. The CMRR
depends on an assumed bridge imbalance of 25 Ohm, and leaves out the
common-mode dependence of the choppers' injection. That dependence was
measured once, outside CI, on the injection deck of the model's own tt run
with the bridge's common mode raised by 0.1 V (scratch copies of the deck,
not kept): the offset without steps moved by 0.0007 uV, and the change per
volt of a 10 mV step on MBD, the largest of the stepped devices, fell from
11.1 uV to 10.6 uV. Taken over the four MBD of the input chopper at 3 sigma,
this is about 1.8 uV of offset per volt of common mode, a flat term near
115 dB that the model does not carry. Where the model's CMRR at 50 Hz is
above that (section 4), this term would set it instead.
