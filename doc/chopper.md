# chopper_tg and capbank

## 1. Design

The input chopper and the feedback chopper are the same cell, chopper_tg. It
contains four transmission gates. In phase 1 (p1 high) a connects to ya and b
to yb, and in phase 2 (p2 high) a connects to yb and b to ya. The driven side
is a and b (the bridge through 2.5 kOhm per side for the input chopper, OUTN
and OUTP for the feedback chopper), and ya and yb drive the bottom plates of
Cin or Cf.

Each gate is an NMOS switch whose gate is bootstrapped to a constant Vgs, in
parallel with a PMOS switch driven by the phase complement. A 133 fF boost
capacitor is charged to AVDD in the off phase and is placed between the input
and the NMOS gate in the on phase, so that the gate sits at the input plus
about 0.93 AVDD (at tt) over the whole range from 0 V to AVDD. Every NMOS
body is at VSS and the body of MP is at AVDD, so the cell needs no isolated
p-well. The
boost charge comes from AVDD, and the charge that follows the
input is drawn equally from a and b because one switch on each side turns on
in every phase.

The four switches are identical, so the sheet is typed out by
tools/chopper_tg_sch.py from the first switch, which is written there as a
template with the reasons for its sizes.

The gate rises to the input plus about AVDD, yet every device except the
cascode MGC keeps its drain, gate and source within AVDD + 0.15 V of each
other. MGC has AVDD on its gate and the boosted gate on its drain, and its
source follows only to AVDD less a threshold, so its drain to source voltage
exceeds AVDD when the input is high. On the ramp of section 4 it reaches
1.49 V over the feedback range and 1.92 V with the input at AVDD at ff_hot.
The clocked bench benches/curves/chopper_stress.sp (both inputs at a fixed
fraction of AVDD behind 2.5 kOhm, 6.4 pF plates, 50 kHz phases with 100 ns of
non-overlap) gives the drain to source voltage of MGC in the following
table, as the largest over the corners tt, ss_cold, ff_hot and the crossings
ff_cold, ff_low, ff_cold_low and ss_hot. It was run with `signoff sim
benches/curves/chopper.toml chopper_stress --corner
tt,ss_cold,ff_hot,ff_cold,ff_low,ff_cold_low,ss_hot --at
level=0.5,0.56,0.88,1.0` and once more with `--at level=0.72`.

| Input level (of AVDD) | Case                                   | Settled, largest | Turn-on peak, largest |
|-----------------------|----------------------------------------|------------------|-----------------------|
| 0.50                  | input chopper, mid-rail                | 1.31 V (ss_cold) | 1.62 V (ff_cold)      |
| 0.56                  | input chopper, top of its range        | 1.40 V (ss_cold) | 1.73 V (ff_cold)      |
| 0.72                  | feedback chopper, output at +15 mV in  | 1.67 V (ff_cold) | 2.04 V (ff_cold)      |
| 0.88                  | feedback chopper, 7/11 AVDD + 0.4 V    | 1.97 V (ff_cold) | 2.34 V (ff_cold)      |
| 1.00                  | input at AVDD                          | 2.15 V (ff_cold) | 2.53 V (ff_cold)      |

Over the input range and the outputs' linear range MGC settles below the
supply, and only the turn-on edge of the feedback chopper reaches 2.04 V for
a few nanoseconds at ff_cold (1.98 V supply).

The drain junction of MGC to the substrate sees the whole boosted gate, up to 3.8 V at ff_hot_rchigh, which is well inside the junction
breakdown. MCH and MTR sit in an n-well of their own on the top
plate, because the top plate rises to the input plus AVDD.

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
| MN     | nfet_01v8     | 2 x 0.15    | 0.77 kOhm worst (ss_hot) with the boosted gate          |
| MP     | pfet_01v8     | 2 x 0.15    | same width as MN, so that clock feedthrough partly cancels |
| CB     | cap_mim_m3_1  | 8 x 8       | 133 fF, so that the drawn switch, with 10 fF of gate wiring, stays at or below 0.87 kOhm |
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
7/11 AVDD +- 0.4 V. The results for the bootstrapped switch with its bodies at
the rails are given in the following table (kOhm).

| Corner        | Mid-rail | Input range max | Feedback range max | 0 V to AVDD max |
|---------------|----------|-----------------|--------------------|-----------------|
| tt            | 0.538    | 0.540           | 0.538              | 0.540           |
| ss_cold       | 0.555    | 0.561           | 0.566              | 0.566           |
| ff_hot        | 0.487    | 0.499           | 0.483              | 0.515           |
| ss_hot        | 0.768    | 0.768           | 0.768              | 0.768           |
| ff_cold       | 0.370    | 0.371           | 0.368              | 0.371           |
| ff_low        | 0.605    | 0.613           | 0.607              | 0.615           |
| ss_cold_rclow | 0.567    | 0.575           | 0.580              | 0.580           |
| ff_hot_rchigh | 0.476    | 0.488           | 0.472              | 0.503           |
| ff_cold_low   | 0.447    | 0.449           | 0.449              | 0.449           |

The limit is 1 kOhm for both choppers at every corner. ff_cold_low is ff at
-40 C and 1.62 V, and the other crossings are those of the block curves.
Switches 1 and 2 read the same to four digits. The plain gates of the same
bench read up to 690 kOhm (bodies at the rails) and 36 kOhm (bodies tied) at
ss_cold, so only the bootstrap removes the dead band.

![Ron against common mode](img/chopper_ron.png)

The figures and the curves were made from the project root with

    signoff sim benches/curves/chopper.toml chopper_ron --corner tt,ss_cold,ff_hot,ss_hot,ff_cold,ff_low,ss_cold_rclow,ff_hot_rchigh,ff_cold_low

and the ranges were read from the curve, which each run writes to
build/signoff/chopper.sim.chopper_ron/spec/chopper_ron/CORNER/chopper_ron.csv
(columns time, v(a), ron_boot, ron_rails, ron_tied), not kept in the
repository. The plot was made from the tt, ss_cold and ff_hot files by

    python3 tools/plot_chopper_ron.py tt=TT.csv ss_cold=SS.csv ff_hot=FF.csv -o doc/img/chopper_ron.png

The ramp turns the switch on once, at 0 V. A clocked copy of the deck that is
not kept (50 kHz phases, 100 ns non-overlap, both inputs at a fixed level)
checked that the boost also builds up when a switch turns on at any level.
At 0, 0.5, 0.64, 0.86 and 1.0 of AVDD, at the end of phase 1 and phase 2 of
the third period, Vgs of the conducting switches was 1.48 V to 1.84 V at
every corner and crossing above, and Ron agreed with the ramp within 3%.

## 5. Choice of switch and bodies

Tying the bodies to the driven side removes body effect but not the dead band.
At ss_cold a plain gate of this size still reads 31 kOhm at the bridge common
mode and 36 kOhm in the feedback range, so it would need to be about 30 times
wider to meet 1 kOhm, with the charge injection growing in proportion. The
bootstrapped gate holds Vgs near 0.93 AVDD, which leaves enough overdrive
for the NMOS even with its body at VSS. With every body at a rail Ron stays
at or below 0.77 kOhm over the whole range at every corner and crossing
(ss_hot worst), against 0.49 kOhm with the bodies tied to the driven side,
and the eight isolated p-wells of each chopper are saved. The cost through
the bridge sampling term is about 0.1% of gain at ss_hot. The drawn switch
adds wiring to the boosted gate, which raises Ron further. The boost
capacitor is sized for the drawn switch, and its extracted figures are given
in the core document, section 5.

## 6. Hold and power-down

In reset all four gates of the input chopper are held on, and the boosted gate
then floats. It droops by 14 mV at ss_cold, 18 mV at tt and 27 mV at ff_hot
over the 100 us ramp of the bench. Over a long power-down the droop ends near
a plain gate drive, because MCH and MTR keep the gate close to AVDD. A 20 ms
hold at AVDD/2 was run once in a copy of the Ron deck that is not kept, with
the earlier 7 um x 7 um boost capacitor, and the results are given in the
following table. It was not repeated with the present capacitor.

| Corner  | Vgs at 100 us (V) | Vgs at 1 ms (V) | Vgs at 20 ms (V) | Ron at 20 ms (kOhm) |
|---------|-------------------|-----------------|------------------|---------------------|
| tt      | 1.65              | 1.59            | 0.70             | 33                  |
| ss_cold | 1.51              | 1.48            | 0.81             | 104                 |
| ff_hot  | 1.73              | 1.62            | 0.85             | 2.7                 |

With the NMOS body at VSS a plain gate drive leaves little overdrive at
mid-rail, so after a long hold the switch is much weaker than when boosted
(with the bodies tied to the driven side it read 0.70 kOhm at ss_cold after
20 ms). A switch that stays on from reset into the first phase 1 runs with
that weaker drive until its first off phase, which refreshes the boost. A Ron
of 104 kOhm gives a time constant of 0.67 us with 6.4 pF, so the plates still
settle within that first 10 us half period.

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

The turn-on time of the bootstrap was not measured. Charge injection and
clock feedthrough with mismatch were run with clkgen (recorded runs document,
section 4), giving 4.2 to 5.1 uV of input offset at abs(mean) + 3 sigma, and
Ron with mismatch (same document, section 6) has a sigma of 8.7 to 9.7 Ohm.
The PMOS width was not tuned for injection.

The drain to source voltage of MGC exceeds the supply at the turn-on edge of
the feedback chopper and, settled, once an input rises above 0.88 of AVDD
(section 1). The kit on this machine gives no drain to source rating for the
1.8 V devices, so the stress has not been judged against one, and a second
cascode or a longer MGC has not been tried.
