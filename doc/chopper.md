# chopper_tg and capbank

## 1. Design

The input chopper and the feedback chopper are the same cell, chopper_tg. It
contains four transmission gates. In phase 1 (p1 high) a connects to ya and b
to yb, and in phase 2 (p2 high) a connects to yb and b to ya. The driven side
is a and b (the bridge through 2.5 kOhm per side for the input chopper, OUTN
and OUTP for the feedback chopper), and ya and yb drive the bottom plates of
Cin or Cf.

Each gate is an NMOS switch whose gate is bootstrapped to a constant Vgs, in
parallel with a PMOS switch driven by the phase complement. A 102 fF boost
capacitor is charged to AVDD in the off phase and is placed between the input
and the NMOS gate in the on phase, so that the gate sits at the input plus
about 0.93 AVDD over the whole range from 0 V to AVDD. The bodies of both
switch devices are tied to the driven side, so that Ron does not depend on the
common mode. The boost charge comes from AVDD, and the charge that follows the
input is drawn equally from a and b because one switch on each side turns on
in every phase.

The four switches are identical, so the sheet is typed out by
tools/chopper_tg_sch.py from the first switch, which is written there as a
template with the reasons for its sizes.

No two terminals of any device differ by much more than AVDD, although the
gate rises to the input plus AVDD. The cascode MGC, which sees the largest
drain to source voltage, reaches 1.20 V over the feedback range and 1.64 V
with the input at AVDD at ff_hot. NMOS devices whose body follows a, b or an
internal node (MN, MBI, MPG, MGC) must be placed in isolated p-wells over deep
n-well tied to AVDD.

## 2. Ports

The ports are listed in netlist order in the following table.

| Port | Direction | Description                                        |
|------|-----------|----------------------------------------------------|
| AVDD | supply    | analog supply, also charges the boost capacitors   |
| VSS  | ground    | ground and substrate                               |
| a    | input     | driven side, INP or OUTN                           |
| b    | input     | driven side, INN or OUTP                           |
| ya   | output    | to Cin or Cf, positive side                        |
| yb   | output    | to Cin or Cf, negative side                        |
| p1   | input     | phase 1, AVDD level, high is on                    |
| p1b  | input     | complement of p1                                   |
| p2   | input     | phase 2, AVDD level, high is on                    |
| p2b  | input     | complement of p2                                   |

No port was added for the bootstrap.

## 3. Devices

The devices of one switch are given in the following table. The other three
switches are identical copies.

| Device | Type          | W x L (um)  | Reason                                                  |
|--------|---------------|-------------|---------------------------------------------------------|
| MN     | nfet_01v8     | 2 x 0.15    | 0.49 kOhm at ss_cold with the boosted gate              |
| MP     | pfet_01v8     | 2 x 0.15    | same width as MN, so that clock feedthrough partly cancels |
| CB     | cap_mim_m3_1  | 7 x 7       | 102 fF keeps Vgs at 0.93 AVDD after charge sharing      |
| MCH    | pfet_01v8_hvt | 0.42 x 1    | recharges CB, leaks little from the top plate in a hold |
| MTR    | pfet_01v8_hvt | 0.84 x 0.15 | moves the boost charge to the gate, hvt so that it does not leak AVDD to the gate path when off |
| MBI    | nfet_01v8     | 0.84 x 0.15 | ties the bottom plate to the input                      |
| MPG, MPE | nfet_01v8  | 0.42 x 0.15 | drive the gate of MTR                                   |
| MPU    | pfet_01v8_hvt | 0.42 x 0.15 | parks MTR off, hvt for leakage                          |
| MBD    | nfet_01v8     | 0.42 x 0.15 | empties the bottom plate in the off phase               |
| MGC    | nfet_01v8     | 0.42 x 0.15 | cascode, keeps MGD below AVDD                           |
| MGD    | nfet_01v8     | 0.42 x 0.5  | discharges the gate, long to cut leakage in a hold      |

## 4. On-resistance

Ron was measured on switch 1 (a to ya) and switch 2 (b to yb) with 1 mV
across the switch while the common mode was ramped from 0 V to AVDD over
100 us in phase 1. The same bench measures two plain gates of the same size
with static gates, one with bodies at the rails and one with bodies tied to
the driven side. The input range is AVDD/2 +- 0.1 V and the feedback range is
0.64 AVDD +- 0.25 V. The results are given in the following table (kOhm).

| Corner      | Boot, mid | Boot, input max | Boot, feedback max | Boot, 0 V to AVDD max | Plain rails, input max | Plain tied, input max | Plain tied, feedback max |
|-------------|-----------|-----------------|--------------------|-----------------------|------------------------|-----------------------|--------------------------|
| tt          | 0.473     | 0.483           | 0.473              | 0.492                 | 8.86                   | 2.45                  | 3.86                     |
| ss_cold     | 0.490     | 0.490           | 0.490              | 0.490                 | 690                    | 30.9                  | 36.4                     |
| ff_hot      | 0.441     | 0.451           | 0.438              | 0.487                 | 1.92                   | 1.12                  | 2.25                     |
| ff_cold_low | 0.413     | 0.414           | 0.413              | 0.414                 | 70.7                   | 8.55                  | 10.7                     |

The limits are 1 kOhm for the input chopper at every corner and 25 kOhm for
the feedback chopper. ff_cold_low is ff at -40 C and 1.62 V. Switches 1 and 2
read the same to four digits.

![Ron against common mode](img/chopper_ron.png)

The figures and the curves were made from the project root with

    signoff sim benches/curves/chopper.toml chopper_ron --corner CORNER

for CORNER in tt, ss_cold, ff_hot and ff_cold_low. Each run writes its curve
to build/signoff/chopper.sim.chopper_ron/spec/chopper_ron/CORNER/chopper_ron.csv
(columns time, v(a), ron_boot, ron_rails, ron_tied), which is not kept in the
repository. The plot was made with matplotlib from the tt, ss_cold and ff_hot
files by

    python3 tools/plot_chopper_ron.py tt=TT.csv ss_cold=SS.csv ff_hot=FF.csv -o doc/img/chopper_ron.png

## 5. Choice of switch

Tying the bodies removes body effect but not the dead band. At ss_cold a plain
gate of this size still reads 31 kOhm at the bridge common mode and 36 kOhm in
the feedback range, so it would need to be about 30 times wider to meet
1 kOhm, with the charge injection growing in proportion. The bootstrapped gate
keeps Ron between 0.34 kOhm and 0.49 kOhm over the whole range at every corner
run, which costs about 0.06% of gain through the bridge sampling term. The
same cell therefore serves the feedback chopper with a margin of 50.

## 6. Hold and power-down

In reset all four gates of the input chopper are held on, and the boosted gate
then floats. It droops by 8.7 mV at ss_cold, 10.6 mV at tt and 16.5 mV at
ff_hot over the 100 us ramp of the bench. Over a long power-down the droop
ends near a plain gate drive, because MCH and MTR keep the gate close to
AVDD, so the switch is never left off. A 20 ms hold at AVDD/2 was run once
in a copy of the Ron deck that is not kept, at ff_hot and ss_cold, and the
results are given in the following table.

| Corner  | Vgs at 100 us (V) | Vgs at 1 ms (V) | Vgs at 20 ms (V) | Ron at 20 ms (kOhm) |
|---------|-------------------|-----------------|------------------|---------------------|
| ss_cold | 1.52              | 1.50            | 1.23             | 0.70                |
| ff_hot  | 1.74              | 1.66            | 0.87             | 1.31                |

A switch that stays on from reset into the first phase 1 runs with that
weaker drive until its first off phase, which refreshes the boost. Even a
Ron of 36 kOhm gives a time constant of 0.25 us with the 2.5 kOhm bridge side
and 6.4 pF, so the plates still settle within that first half period.

## 7. Capacitor bank

capbank contains 33 identical cap_mim_m3_1 units per side, each a separate
instance. 32 units connect cip to vgp and one connects cfp to vgp, and the
negative side is the same with cin, cfn and vgn. The top plate (c0) of every
unit faces the virtual ground. The unit is 9.85 um x 9.85 um, which gives
Ca (w + dw)(l + dw) = 2.0 fF/um2 x 10 um x 10 um = 200 fF at typical. A
one-point AC run at tt read 6.400 pF and 0.200 pF. The sheet is
generated by tools/capbank_sch.py.

The unit value at the cap corners is given in the following table. The ratio
Cin/Cf is 32 at each of them because every capacitor is the same unit.

| Corner    | Ca (fF/um2) | dw (um) | Unit (fF) |
|-----------|-------------|---------|-----------|
| cap low   | 1.78        | 0.055   | 175       |
| typical   | 2.00        | 0.15    | 200       |
| cap high  | 2.23        | 0.245   | 227       |

## 8. Open items

Charge injection and clock feedthrough of the switch have not been simulated,
and the PMOS width was not tuned for them. The bench holds one phase on and
does not measure the turn-on time of the bootstrap. Mismatch was not run.
