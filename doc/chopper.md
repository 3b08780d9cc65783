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

The gate is discharged in the off phase through three NMOS in series: MGU,
whose gate is the top plate of CB, MGC, whose gate is AVDD, and MGD, driven by
the phase complement. In the on phase the top plate and the gate sit together
at the input plus 0.93 AVDD. MGU conducts until its source is about one
threshold below the gate (0.28 V to 0.69 V at the end of the phase), and MGC
holds its own source at AVDD less a threshold. MGC therefore takes the input
less the difference of the two thresholds and MGU its own threshold, so
neither sees more than the supply. In the off phase the top plate is back at
AVDD, and the stack pulls the gate below 0.3 V within 1.19 ns of the falling
phase at every level, corner and crossing of the 5 ns stress sweep below, against
1.05 ns with the single cascode that it replaces. That cascode, with AVDD on
its gate and the boosted gate on its drain, reached 2.15 V settled and 2.53 V
at the turn-on edge with the input at AVDD (ff_cold).

The voltages across the devices were measured with the clocked bench
benches/curves/chopper_stress.sp. Both inputs sit at a fixed fraction of AVDD
behind 2.5 kOhm, ya and yb drive 6.4 pF, and the phases run at 50 kHz with
100 ns of non-overlap and 2 ns edges through 100 Ohm. The bench records every
node of switch 1 with a maximum step of 0.1 ns, and tools/stress.py reads
that record and the netlist of the run. For each 1.8 V MOSFET of the switch
it prints the largest magnitude of each terminal pair over the third and
fourth periods (peak) and at the ends of the two phases of the third period
(settled). The pairs to the body are left out where the body is on the drain
or the source. The input levels 0.39 and 0.88 of AVDD are the ends of the
feedback range (7/11 AVDD +- 0.4 V at 1.62 V), 0.56 is the top of the input
range, and 1.0 is an input at AVDD.

Every corner and crossing was first run with the maximum step of the deck at
5 ns, by

    signoff sim benches/curves/chopper.toml chopper_stress --corner tt,ss_cold,ff_hot,ff_cold,ff_low,ff_cold_low,ss_hot,ss_cold_rclow,ff_hot_rchigh --at level=0,0.39,0.5,0.56,0.72,0.88,1.0

That step resolves the settled figures and the turn-on edge, but at the
turn-off edge MGD pulls the stack down within a few hundred picoseconds and
the 5 ns runs read MGC's peak up to 0.24 V low. The two corners with the
1.98 V supply and the largest figures of that sweep, ff_hot_rchigh and
ff_cold, were therefore rerun with the 0.1 ns step of the deck by

    signoff sim benches/curves/chopper.toml chopper_stress --corner ff_hot_rchigh,ff_cold --at level=0.39,0.5,0.56,0.72,0.88,1.0

The figures were read from the post.log file of each run. The drain to
source voltage of the two cascodes is given in the following table. The
settled figure is the largest of both sweeps, the MGC peak that of the 0.1 ns
runs, and the MGU peak that of the 5 ns sweep, which is larger at the slow
corners than any 0.1 ns figure.

| Input level (of AVDD) | Case                                  | MGC settled            | MGC peak, 0.1 ns       | MGU peak, 5 ns         |
|-----------------------|---------------------------------------|------------------------|------------------------|------------------------|
| 0.39                  | feedback chopper, 7/11 AVDD - 0.4 V   | 0.57 V (ff_hot_rchigh) | 0.87 V (ff_hot_rchigh) | 1.03 V (ss_cold)       |
| 0.50                  | input chopper, mid-rail               | 0.76 V (ff_hot_rchigh) | 1.07 V (ff_hot_rchigh) | 1.04 V (ss_cold)       |
| 0.56                  | input chopper, top of its range       | 0.87 V (ff_hot_rchigh) | 1.17 V (ff_hot_rchigh) | 1.05 V (ss_cold)       |
| 0.72                  | feedback chopper, output at +15 mV in | 1.16 V (ff_cold)       | 1.46 V (ff_hot_rchigh) | 1.06 V (ss_cold)       |
| 0.88                  | feedback chopper, 7/11 AVDD + 0.4 V   | 1.46 V (ff_cold)       | 1.75 V (ff_hot_rchigh) | 1.10 V (ss_cold)       |
| 1.00                  | input at AVDD                         | 1.68 V (ff_cold)       | 1.97 V (ff_hot_rchigh) | 1.08 V (ss_cold_rclow) |

With the input at AVDD the turn-off peak of MGC comes within 8 mV of 1.98 V.
In a single 0.1 ns run at ff_hot_rchigh with the input at AVDD, MGC at
0.84 um read 1.89 V, and a longer MGD (L = 1 um) read 2.01 V.

Every device of the switch is given in the next table with the largest
magnitude of its gate to source, gate to drain and drain to source voltages,
settled and peak, and the largest voltage to its body, from the 0.1 ns runs
at ff_hot_rchigh and ff_cold. Each figure names its pair, and a peak also
its corner and input level. In the 5 ns sweep no gate, drain or source pair
exceeded 1.78 V at the corners with the 1.62 V supply.

| Device | Settled, gs, gd or ds | Peak, gs, gd or ds                | To the body, peak               |
|--------|-----------------------|-----------------------------------|---------------------------------|
| MN     | 1.98 V (gs)           | 1.985 V (gs, ff_hot_rchigh, 1.0)  | 3.81 V (gb, ff_hot_rchigh, 1.0) |
| MP     | 1.98 V (gs)           | 1.980 V (gs, ff_hot_rchigh, 1.0)  | 1.98 V (gb, ff_cold, 0.56)      |
| MCH    | 1.98 V (gs)           | 2.033 V (gd, ff_hot_rchigh, 1.0)  | body on the drain               |
| MTR    | 1.98 V (gd)           | 2.033 V (ds, ff_hot_rchigh, 1.0)  | body on the source              |
| MBI    | 1.98 V (gs)           | 2.026 V (ds, ff_cold, 1.0)        | 3.81 V (gb, ff_hot_rchigh, 1.0) |
| MPG    | 1.98 V (gd)           | 2.000 V (ds, ff_hot_rchigh, 0.39) | 3.81 V (gb, ff_hot_rchigh, 1.0) |
| MPE    | 1.98 V (gd)           | 2.000 V (ds, ff_hot_rchigh, 0.39) | 2.00 V (db, ff_cold, 0.5)       |
| MPU    | 1.98 V (gs)           | 1.989 V (ds, ff_cold, 0.39)       | body on the source              |
| MBD    | 1.98 V (gs)           | 1.981 V (ds, ff_cold, 1.0)        | body on the source              |
| MGU    | 1.98 V (gs)           | 2.033 V (gs, ff_hot_rchigh, 1.0)  | 3.81 V (db, ff_hot_rchigh, 1.0) |
| MGC    | 1.98 V (gs)           | 1.987 V (gd, ff_cold, 1.0)        | 3.45 V (db, ff_hot_rchigh, 1.0) |
| MGD    | 1.98 V (gs)           | 2.002 V (ds, ff_hot_rchigh, 1.0)  | body on the source              |

Settled, no gate, drain or source pair exceeds the supply in either sweep, so
every one stays within 1.98 V. On this bench the switching edges carry some
pairs past the supply by up to 53 mV for less than a nanosecond. Driven by
clkgen in the macro, the turn-on edge carries MCH, MTR and MGU further past
it. The largest is at the turn-on edge, where MPE empties pgate onto the
bottom plate before MBI ties that plate to the input, and the top plate rises
above AVDD with it while the gate is still at VSS (MCH, MTR and MGU). The
other edge excursions are those of pgate, the bottom plate and the gate a few
tens of millivolts below VSS. After the turn-off the top plate returns to AVDD
through MCH from about 10 mV above it. A wider MBD was tried against the
turn-on excursion and is described in the design notes (chopper edge
excursions).

The pairs to the body exceed the supply only on the boosted nodes. The gates
of MN, MBI and MPG and the gate and drain of MGU follow the input plus
0.93 AVDD against a body at VSS, up to 2.96 V over the input range, 3.59 V
over the feedback range and 3.81 V with the input at AVDD (all at
ff_hot_rchigh). The drain of MGC sits a threshold lower. While such a gate is above threshold its channel is inverted
and the oxide carries the gate to source voltage of the table, and the drain
and source junctions to VSS are reverse biased, well inside their breakdown.
Holding these pairs within 1.98 V as well would need the NMOS bodies on
isolated p-wells that follow the input, which the cell avoids (section 5).
MCH and MTR sit in an n-well of their own on the top plate, because the top
plate rises to the input plus AVDD.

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
| MGU    | nfet_01v8     | 0.42 x 0.15 | upper cascode, gate on the top plate, so that MGC sees at most the input |
| MGC    | nfet_01v8     | 0.42 x 0.15 | lower cascode, keeps MGD below AVDD                     |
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
| tt            | 0.530    | 0.532           | 0.532              | 0.532           |
| ss_cold       | 0.558    | 0.565           | 0.570              | 0.570           |
| ff_hot        | 0.488    | 0.501           | 0.504              | 0.516           |
| ss_hot        | 0.773    | 0.773           | 0.773              | 0.773           |
| ff_cold       | 0.383    | 0.384           | 0.384              | 0.384           |
| ff_low        | 0.608    | 0.617           | 0.618              | 0.618           |
| ss_cold_rclow | 0.571    | 0.580           | 0.585              | 0.585           |
| ff_hot_rchigh | 0.477    | 0.489           | 0.493              | 0.504           |
| ff_cold_low   | 0.449    | 0.452           | 0.452              | 0.452           |

The limit is 1 kOhm for both choppers at every corner. ff_cold_low is ff at
-40 C and 1.62 V, and the other crossings are those of the block curves.
Switches 1 and 2 read the same to four digits. The plain gates of the same
bench read up to 690 kOhm (bodies at the rails) and 36 kOhm (bodies tied) at
ss_cold, so only the bootstrap removes the dead band.

![Ron against common mode](img/chopper_ron.png)

The figures and the curves were made from the project root with

    signoff sim benches/curves/chopper.toml chopper_ron --corner tt,ss_cold,ff_hot,ss_hot,ff_cold,ff_low,ss_cold_rclow,ff_hot_rchigh,ff_cold_low

and the ranges were read from the curve after the start of the ramp, which
each run writes to spec/chopper_ron/CORNER/chopper_ron.csv in its output
folder (columns time, v(a), ron_boot, ron_rails, ron_tied), not kept in the
repository. The source of MGU follows the gate up the ramp and takes its
charge from the boost capacitor. Against the single cascode this raised Ron
by up to 3.5% (ff_cold) and lowered it by 1.5% at tt. The plot was made from the tt, ss_cold and ff_hot files by

    python3 tools/plot_chopper_ron.py tt=TT.csv ss_cold=SS.csv ff_hot=FF.csv -o doc/img/chopper_ron.png

The ramp turns the switch on once, at 0 V. The clocked stress bench of
section 1 checks that the boost also builds up when a switch turns on at any
level. At the end of phase 1 of its third period Vgs of switch 1 was 1.47 V
to 1.84 V at every level, corner and crossing of that section.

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
then floats. It droops by 21 mV at ss_cold, 27 mV at tt and 37 mV at ff_hot
over the 100 us ramp of the bench. That is 7 mV to 10 mV more than with the
single cascode, because the source of MGU follows the gate up the ramp and
its charge comes from the boost capacitor. Over a long power-down the droop ends near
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
Those runs predate MGU. With it, `signoff sim benches/curves/injection.toml
injection --corner tt` gives the input chopper 0.20 uV mean and 1.79 uV sigma
over 30 samples (5.57 uV at abs(mean) + 3 sigma), against 0.10 uV and
1.35 uV from the same command on the single cascode. The new devices change
the order of the mismatch draws, so the two sets of samples differ. Without
mismatch the term is below 0.001 uV in both. ss_cold and ff_hot were not
rerun. The PMOS width was not tuned for injection.

The turn-off peak of MGC with the input at AVDD (1.97 V, section 1) has no
margin to 1.98 V and was not run at 0.1 ns over the other corners. The edge
excursions past the supply and the voltages from the boosted nodes to the
bodies at VSS (section 1) have not been judged against a rating, because the
kit on this machine gives none for the 1.8 V devices. The drawn switch tiles
of the core do not hold MGU yet, so the extracted figures of the core document
predate the two-cascode stack.
