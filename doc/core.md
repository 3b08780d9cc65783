# core

## 1. Design

The core is the drawn cell of mirrorchop. It contains the input chopper
(xchopin), the feedback chopper (xchopfb) and stage 1 (xstage1), connected as
in xschem/core.sch, which is also the LVS reference. layout/core.tcl draws it
in Magic, placing every device through the kit's Magic generators, and
`make layout` runs it and writes build/layout/core.gds.

The script holds the core's own lists and no general placer or router. A
device table gives each stage-1 device its type, finger width, length,
number of fingers and nets, and a switch table gives the devices of one
chopper switch, a line each. Each row is written as a list of device names
with their x offsets from the row's axis, and each channel as the list of its
tracks from the bottom at a 0.7 um pitch. A trunk table gives the x of every
metal2 trunk. The painting helpers draw a unit with its via pads, a channel's
drops and tracks, and the trunks and straps at the end.

Every device is drawn as single-finger units of the schematic's W/nf, which
the extraction merges back in parallel. The sources and sinks keep the
finger width of their bias replicas, 2 um and 2.5 um. The kit bins each
finger on its own width, and two fingers of 1 um carry 48% more current than
one of 2 um at the same gate voltage (note on split sources and sinks in
other model bins), so a finer split would move the mirror ratios.

### 1.1 Floor plan

The floor plan is given in the following table, from the bottom of the cell.
The stage-1 axis at x = 69.5 um is also the axis of both choppers, and the
pair and the PMOS cascodes stand on their own axis at x = 35 um.

| Rows                    | Devices                                        | Arrangement                                        |
|-------------------------|------------------------------------------------|----------------------------------------------------|
| input pair              | M1P, M1N (12 units each), 4 dummies            | ABBA in two rows, one dummy at each row end        |
| sinks, beside the pair  | MSKP, MSKN (5 units each), MSCP, MSCN (2 each) | one row of 14 turned units: split sinks P N, sinks P N N P P N N P P N, split sinks N P |
| PMOS cascodes           | MPCP, MPCN (4 units each)                      | P N P N P N P N, one n-well per unit               |
| tail and sources        | MT (12 units), MSRP, MSRN (1 unit each)        | 3 MT, MSRP, MSRN, 3 MT over 6 MT                   |
| PMOS cascodes, switches | MCPP, MCPN, SPP1 to SPN2                       | P N, then SPP1 SPP2 SPN2 SPN1, then P N            |
| NMOS cascodes, switches | MCNP, MCNN, SNP1 to SNN2, MRS, park devices    | parks of up and qp, parks, P N, SNP1 SNP2 MRS SNN2 SNN1, P N, parks, parks of qn and un |
| input chopper           | 4 switches of chopper_tg                       | tiles 3, 1, 2, 4, with 2 and 4 mirrored            |
| feedback chopper        | 4 switches of chopper_tg                       | as the input chopper                               |

Each chopper switch is one tile of 20.5 um, which holds its eight NMOS, its
four PMOS and its boost capacitor in three rows, with the trunks of its
gate, top, pgate and bottom nodes in the tile margin. A device is added to
the tile by one line of the switch table, and a new node of its own is also
named in the track lists of the channels it uses. The NMOS row ends 1.2 um
short of the tile's width. The tiles run 3, 1, 2, 4 from the left, and
tiles 2 and 4 are mirror images of 1 and 3. The trunks of the chopper's ports
stand on the mirror axis between tiles 1 and 2, and a net used on both sides
(the four phases, ya and yb) is drawn as two halves joined on a bridge track
below the tiles. The bridges of ya and yb lie between VSS tracks, below those
of the phases.

The power-down parks of up, un, qp and qn (W=0.42 L=0.5 on pda) stand
outermost in the NMOS row, P left and N right. Their tracks lie between VSS
shield tracks below those of o1p and o1n, because beside them o1p and o1n
differed by 0.67 fF to VSS, over the twin bound of section 4.2.

![Core layout](img/core_layout.png)

The image was made with

    make layout
    $PYTHON_EXE tools/render_layout.py build/layout/core.gds doc/img/core_layout.png --width 500

### 1.2 Matching

The pair is common-centroid in both directions. Row 1 reads A B B A A B B A A
B B A and row 2 its complement. The dummies tie gate, source and drain to
tail, so that the extraction drops them. All fourteen sink units stand in
one row of 2.5 um fingers at a 5 um pitch. The split sinks are
common-centroid on the row's centre, and the sinks interleave so that their
centroids lie 1 um (0.2 of a pitch) apart on the same line, against 2.28 um
across two rows before, with the split sinks 10.7 um off. Each sink unit
also faces its twin across the row's centre. The sources are one unit each,
which cannot be common-centroid, so they stand side by side in the middle of
the lower tail row, among the tail's own units of the same finger, each the
mirror of the other.

The PMOS and NMOS cascodes and the switches alternate P and N units, so that
every unit faces its twin across the axis. A cascode's mismatch is divided by
its own gain, so it needs no common centroid there. Units right of an axis
are flipped, with their source on the right, so that their drops mirror those
on the left.

The wiring of each P net mirrors that of its N twin. The P trunks stand in a
column left of the rows and the N trunks at mirrored x on the right, and a
shared net (tail) has a trunk on both sides. A twin's track runs out to both
its own and its twin's trunk, so that the two run one length. Each stage-1
channel is a nested palindrome (o1p qp up un qn o1n, for example), with a
supply or VSS shield track at both ends, and a supply drop stops on the
shield nearest its row. The P tracks still lie deeper in each channel than
their twins, so that their drops run longer past their neighbours, which is
what is left of the differences in section 4.2.

### 1.3 Substrate ties and supply straps

The two virtual-ground straps run down from the gate channel to the bottom
edge, and a VSS plate on metal4, 44.4 um wide and 36 um high, covers the pair,
its gate channel and both straps from the bottom edge. The plate is tied to
the three VSS tracks of the gate channel.

Both rows of the pair stand in one n-well on tail, joined across the gate
channel. A p+ ring to VSS, 0.5 um wide on a centre line 22 um either side of
the pair's axis and from y = 3.45 um to 32.73 um, surrounds that well at
about 1 um, and it is tied to the VSS tracks of the gate channel on both sides.
Every unit of the pair lies within 1.2 um of the ring at its nearest edge and
within 11.2 um at its farthest. Every NMOS unit carries its own p+ ring.

AVDD and VSS each have a metal4 strap 3 um wide on both edges of the cell,
over its whole height, about 3.6 Ohm from end to end at 0.047 Ohm per square.
Every AVDD and VSS track of every channel runs to both straps and is tied to
each by three via3.

## 2. Ports

The ports are listed in netlist order in the following table, with the place
of each pin. Every pin is a labelled port of the top cell.

| Port                  | Direction | Description                                      | Pin                                         |
|-----------------------|-----------|--------------------------------------------------|---------------------------------------------|
| AVDD, VSS             | supply    | analog supply and ground                         | metal4 straps on both edges                 |
| INP, INN              | input     | bridge side of the input chopper                 | metal2, axis trunks of the input chopper    |
| cip, cin              | output    | input chopper to the Cin bottom plates           | metal2, axis trunks of the input chopper    |
| FBP, FBN              | input     | outputs, to the feedback chopper (a on FBN, b on FBP) | metal2, axis trunks of the feedback chopper |
| cfp, cfn              | output    | feedback chopper to the Cf bottom plates         | metal2, axis trunks of the feedback chopper |
| vgp, vgn              | input     | virtual grounds, gates of the input pair         | metal2, bottom edge at x = 14.0 um and 56.0 um |
| o1p, o1n              | output    | stage-1 outputs                                  | metal2, trunks at x = 8.8 um and 130.2 um   |
| vbp, vbpc, vbn, vbnc  | input     | bias lines of stage 1                            | metal3, on their tracks                     |
| vcmfb                 | input     | common-mode control of the split sinks           | metal3, on its track                        |
| ip1, ip1b, ip2, ip2b  | input     | phases of the input chopper                      | metal3, left edge, y = 123.1 um to 125.2 um |
| fp1, fp1b, fp2, fp2b  | input     | phases of the feedback chopper                   | metal3, left edge, y = 180.5 um to 182.6 um |
| c1, c1b, c2, c2b      | input     | phases of the stage-1 choppers                   | metal3, left edge, y = 95.0 um to 116.9 um  |
| rstf                  | input     | reset of the stage-1 outputs                     | metal3, left edge, y = 116.2 um             |
| pda                   | input     | power-down park of the stage-1 outputs           | metal3, left edge, y = 114.1 um             |

The virtual-ground pins stand 21 um either side of the pair's axis on the
bottom edge, and the nearest phase pin lies 95 um above them on the left
edge. The phase tracks run across the whole cell to both edges, so that each
twin meets the same length of them.

## 3. Sign-off

The results of `signoff run signoff/core.toml --only drc,lvs,pex` are given
in the following table.

| Check | Result                                                                 |
|-------|------------------------------------------------------------------------|
| drc   | no violation in the kit's KLayout deck or in Magic's full rules        |
| lvs   | 136 schematic devices and 33 ports match, in the port order of the configuration |
| pex   | 2652 fF of wiring capacitance, no resistors                            |
| area  | 32304 um2 (139.0 um x 232.4 um)                                        |

The extracted netlist holds 185 transistors (95 nfet_01v8, 66 pfet_01v8, 24
pfet_01v8_hvt) and 8 cap_mim_m3_1. The wiring capacitance is 911 fF more than
on the previous drawing, mostly on the full-length twin tracks, the shield
tracks and the VSS plate. o1p and o1n carry 73.0 fF and 71.4 fF of wiring
against 24.5 fF and 23.9 fF before, and vgp and vgn 62.6 fF each against
51.0 fF and 50.7 fF.

The core_gain row runs the extracted core in its signal path on the loop
bench, with the other blocks as schematics. `signoff sim signoff/core.toml
loop --corner tt -j 2 --out build/sim/loop` gave 31.833 V/V on this drawing
(limit 31.68 V/V to 32.32 V/V), against 31.85 V/V in the results table of
the README for the previous one. The other corners were not run on this
drawing. signoff judges a row of kind analog only when every cell of its
bench is drawn, and the blocks around the core have no layout yet, so the
core_gain row is on the pending list.

## 4. Coupling

### 4.1 Clock coupling to the virtual grounds

A phase that couples 0.4 fF more to vgp than to vgn gives about 56 uV of
offset, so the difference must stay within 0.05 fF for every phase and for
both outputs. tools/coupling.py reads the extracted netlist and sums the
capacitors between each of these nets and vgp and vgn. It fails where a
difference exceeds 0.05 fF, where a net is missing or where the netlist cannot
be read. `make coupling` extracts the core with `signoff extract
signoff/core.toml core` and runs it on build/extracted/core.spice. Every
phase, rstf, FBP and FBN reads 0 fF to both vgp and vgn. The nearest phase
track lies more than 70 um above the gate channel, beyond the 8 um within
which the extraction looks, and the VSS plate covers the pair, so a route
drawn later over the pair meets the plate rather than the virtual grounds.
In a copy of the layout that is not kept, a metal5 route 1.6 um wide across
the whole pair, over the plate, read 0.006 fF to vgp and 0.015 fF to vgn,
and metal4 routes beside the plate (x = 59.6 um) and 4 um above it read
nothing to either. A single metal4 route beside the pair of the previous
drawing read 0.179 fF and 0.068 fF.

vgp and vgn carry 21.70 fF and 21.69 fF to VSS, with the plate.

### 4.2 Twin couplings

tools/coupling.py also compares every P/N twin net (fp and fn, up and un, qp
and qn, o1p and o1n, cip and cin, cfp and cfn). For every third net that
couples to either twin, the P twin's capacitance to it is compared with the
N twin's to its mirror image (fp to dp against fn to dn, cip to INP against
cin to INN, switch 1 of a chopper against switch 2). Two terms to a phase may
differ by 0.1 fF and two terms to any other net by 0.5 fF, or either by 5% of
the larger. A phase moves 1.8 V at every edge, so 0.1 fF puts 0.18 fC more on
one twin than on the other. A rail, a bias line or a signal node reaches a
twin pair only through the few mV by which the twins differ when a chopper
swaps them, so 0.5 fF there moves less than 0.01 fC an edge.

The largest difference of each pair against its bound, from `make coupling`
with `--all` on this drawing and on the previous one, is given in the
following table, in fF as P twin against N twin.

| Twins      | Previous drawing                 | This drawing                     |
|------------|----------------------------------|----------------------------------|
| fp, fn     | to vcmfb, 0.62 against 3.30      | to dp/dn, 13.56 against 12.93    |
| up, un     | to AVDD, 5.28 against 3.91       | to qp/qn, 3.79 against 3.47      |
| qp, qn     | to up/un, 3.37 against 2.75      | to VSS, 1.12 against 0.78        |
| o1p, o1n   | to fn/fp, 0.22 against 1.87      | to VSS, 20.35 against 19.72      |
| cip, cin   | to ip1, 0.19 against 0.30        | to ip1b, 1.06 against 0.98       |
| cfp, cfn   | to fp1, 0.19 against 0.30        | to fp1b, 1.06 against 0.98       |

The previous drawing failed 16 terms, this one none. The largest, fp and fn
to dp and dn, is 0.92 of its bound, because each cascode unit drops its
source and its body, both dp or dn, past the fp track and only half as many
fn drops pass the dn track. fp and fn now couple
0.47 fF each to vcmfb and 1.17 fF each to vbn, against 0.62 fF and 3.30 fF
and 6.43 fF and 8.86 fF before, and fp to o1n and fn to o1p are 0.26 fF and
0.47 fF, against 1.87 fF and 0.22 fF.

## 5. Chopper on-resistance, extracted

The figures of this section were measured on the previous drawing of the
switch tiles, before MGU was added and before the tile channels were
reordered, and they have not been repeated on this drawing. The boosted gate
now carries 11.6 fF to 11.9 fF of wiring against 9.2 fF to 10.2 fF then, and
the top plate 27.0 fF to 28.2 fF against 19.0 fF to 19.1 fF, both from
`make coupling`'s extraction.

The boost of chopper_tg shares its charge with every capacitance of the
boosted gate, so the wiring of the drawn switch lowers Vgs, and the boost
capacitor of 8 um x 8 um is sized for it. With the switch tiles the boosted
gate carries 9.2 fF to 10.2 fF of wiring, and the top plate 18.9 fF to
19.2 fF, of which about 7 fF is to the bottom plate and helps. Ron of the
four switches of both drawn choppers was measured in a clocked copy of the
Ron deck that is not kept, with the extracted core, 50 kHz phases with 100 ns
non-overlap, 1 mV across each switch and all inputs at one fixed level. The
current was read at the end of phase 1 and of phase 2 of the third period.
Stage 1 was parked (tail off, pda high). The copy was run from a
configuration that includes signoff/core.toml and the corners of the block
curves, by

    signoff sim CONFIG ron_core --corner tt,ss_cold,ff_hot,ss_hot,ff_cold,ff_low,ss_cold_rclow,ff_hot_rchigh,ff_cold_low --at frac=0,0.25,0.44,0.5,0.56,0.64,0.86,1.0

with frac the level as a fraction of AVDD. The largest value of the four
switches of the input chopper is given in the following table (kOhm),
beside the schematic's over the input range from section 4 of the chopper
document.

| Corner        | Input range, drawn | Input range, schematic | 0.44 to 0.86 AVDD, drawn | 0 V to AVDD, drawn |
|---------------|--------------------|------------------------|--------------------------|--------------------|
| tt            | 0.56               | 0.54                   | 0.56                     | 0.56               |
| ss_cold       | 0.66               | 0.56                   | 0.68                     | 0.68               |
| ff_hot        | 0.49               | 0.50                   | 0.49                     | 0.49               |
| ss_hot        | 0.87               | 0.77                   | 0.87                     | 0.87               |
| ff_cold       | 0.35               | 0.37                   | 0.35                     | 0.35               |
| ff_low        | 0.68               | 0.61                   | 0.68                     | 0.68               |
| ss_cold_rclow | 0.74               | 0.57                   | 0.78                     | 0.78               |
| ff_hot_rchigh | 0.46               | 0.49                   | 0.46                     | 0.46               |
| ff_cold_low   | 0.51               | 0.45                   | 0.53                     | 0.53               |

Both choppers stay below 1 kOhm over the whole range at every corner and
crossing, with ss_hot the worst at 0.87 kOhm. The feedback chopper, from FBN
and FBP to cfp and cfn, reads the same as the input chopper within 0.3 Ohm.
The drawn figures at ff_hot, ff_cold and ff_hot_rchigh lie slightly below the
schematic's because the clocked deck reads the switch at the end of each
phase and the schematic figure comes from the ramp. Switch 2 is the worst at
every level. The inner tiles (switches 1 and 2, beside the port trunks) read
up to 8% more than the outer tiles at the three corners and up to 16% more
at ss_cold_rclow. Switches of one plate conduct in opposite phases and each
settles the plate to far within the error budget in every half period.

## 6. Offset, loop margins and noise, extracted

Every row of the amplifier's configuration simulates the core extracted, so
the layout's coupling and the drawn choppers count in them. Their figures in
the results table of the README come from the previous drawing. On this
drawing the offset bench was run at tt with 10 mismatch samples, by
`signoff sim signoff/mirrorchop.toml offset --corner tt --samples 10 --seed
4242 -j 2 --out build/sim/offset` before the clock generator was reordered
and the stage-1 parks were drawn. The offset of this drawing with the
reordered clock, on 30 samples of that seed at four corners and both duty
edges, is in the recorded runs document, section 7.2, and the rows of the
specification on it are in the results table of the README.

The small-signal decks hold the conducting chopper gates at their charged
level. signoff renames a drawn cell's inner nets to those of its extracted
netlist (xchopin.gate1 becomes xchopin_gate1) only where the deck places the
cell at its top level, so the decks place the core beside the rest of the
signal path and never reach it through another subcircuit. Before that, the
held sources met no device in the extracted core, and the ss_cold run read a
differential crossover of 630 kHz and 59.5 degrees, because the choppers
then sat in their dead band. The own row loop_crossover_dm keeps that case.

## 7. Planted fault

tests/faults/core_crossed_switch_wired_straight.patch wires SNP2, the crossed
folding-node switch of phase 2, from fp to sp like SNP1 in the device table
of the layout script. The fault entry of signoff/core.toml remakes the
layout with `make layout`, and lvs reports unmatched sp and sn nets.
`signoff run signoff/core.toml --only faults` passed with it caught on this
drawing.

## 8. Open items

The charge injection of the drawn switches is simulated by the model's
injection deck at every corner of CI (model document, section 3), and the
rows of the specification on this drawing are in the results table of the
README. The clocked on-resistance of section 5 and the twin couplings of the
switch tiles in section 4.2 were measured before MGU was added, and have not
been repeated. The drawn input chopper couples ip2b about six times more
than ip1b to the Cin plates, so the two chop edges are not alike (clkgen
document, section 5); making them alike is a change to the switch tiles that
has not been made.
