# core

## 1. Design

The core is the drawn cell of mirrorchop. It contains the input chopper
(xchopin), the feedback chopper (xchopfb) and stage 1 (xstage1), connected as
in xschem/core.sch, which is also the LVS reference. The cell is drawn in
Magic by layout/core.tcl, which places every device through the kit's Magic
generators and paints the wires. `make layout` runs it and writes
build/layout/core.gds.

Every device is drawn as single-finger units of the schematic's W/nf, which
the extraction merges back in parallel. The units sit in rows on a common
well edge. Neighbours with the same body and the same width share a guard
ring side, and other neighbours keep their own rings. Source, drain and body
drop on metal2 into a channel below the row and the gate drops into a channel
above it (a unit turned over does the reverse). Each channel holds metal3
tracks, and nets whose spans do not overlap share a track. A net on more than
one track gets a metal2 trunk. The trunks of stage 1 and of the supplies are
placed left of the rows. Each chopper has the trunks of its ports on its
mirror axis, and each chopper switch has the trunks of its internal nodes in
its own margin.

The floor plan is given in the following table, from the bottom of the cell.

| Rows           | Devices                                   | Arrangement                                   |
|----------------|-------------------------------------------|-----------------------------------------------|
| input pair     | M1P, M1N (12 units each), 4 dummies       | ABBA in two rows, one dummy at each row end, one n-well on tail |
| PMOS cascodes  | MPCP, MPCN (4 units each)                 | P N P N N P N P, one n-well per unit (body dp or dn) |
| tail           | MT (12 units)                             | two rows of 6                                 |
| PMOS sources   | MSRP, MSRN, MCPP, MCPN, SPP1 to SPN2      | P N, then P N N P, then the four switches     |
| NMOS cascodes  | MCNP, MCNN, SNP1 to SNN2, MPKFP, MPKFN, MPKP, MRS, MPKN | P N N P, then the four switches and the park devices |
| sinks          | MSKP, MSKN (5 units each), MSCP, MSCN (2 each) | P N P N P over N P N P N, then the split sinks N P P N |
| input chopper  | 4 switches of chopper_tg                  | tiles 3, 1, 2, 4, with 2 and 4 mirrored      |
| feedback chopper | 4 switches of chopper_tg                | as the input chopper                          |

The pair is common-centroid in both directions. Row 1 reads A B B A A B B A A
B B A and row 2 its complement. The dummies tie gate, source and drain to
tail, so that the extraction drops them. The gates of both rows drop into one
channel between the rows, which holds, from the bottom, VSS, vgp, vgn, VSS,
vgp, vgn and VSS. The lower row uses the lower vgp and vgn tracks and the
upper row the upper ones. The two vgp tracks are joined by a metal2 strap on
the left of the pair and the two vgn tracks by a strap on the right, so that
the two virtual grounds are mirror images and each is about 43 um long. The
source and drain tracks of the two rows are mirrored too, with dp and dn
exchanged. No clocked net and neither FBP nor FBN comes within 30 um of vgp or
vgn.

Each chopper switch is one tile, which holds its seven NMOS, its four PMOS
and its boost capacitor in three rows, with the trunks of its gate, top,
pgate and bottom nodes in the tile margin. MGC and MCH are turned over, so
that the boosted gate meets only the two channels between the NMOS and PMOS
rows, and its trunk lies beside the top plate trunk, whose swing in the
switching edge helps the boost. The tiles run 3, 1, 2, 4 from the left, and
tiles 2 and 4 are mirror images of 1 and 3. The trunks of the chopper's ports
stand on the mirror axis between tiles 1 and 2. A net used on both sides (the
four phases, ya and yb) is drawn as two halves, one trunk on each side of
the axis, joined on a bridge track below the rows. Every track of the right
half is the mirror of one on the left, so both plates of Cin (or Cf) and both
inputs see the same wiring.

![Core layout](img/core_layout.png)

The image was made with

    make layout
    $PYTHON_EXE tools/render_layout.py build/layout/core.gds doc/img/core_layout.png --width 500

The device sizes of the script are kept in one table at its head, and the
row patterns name the units in order. A change of a stage-1 size is made in
that table and in the patterns, where the number of units changes.

## 2. Ports

The ports are listed in netlist order in the following table. Every port is
labelled on metal in the top cell.

| Port                  | Direction | Description                                      |
|-----------------------|-----------|--------------------------------------------------|
| AVDD, VSS             | supply    | analog supply and ground                         |
| INP, INN              | input     | bridge side of the input chopper                 |
| cip, cin              | output    | input chopper to the Cin bottom plates           |
| FBP, FBN              | input     | outputs, to the feedback chopper (a on FBN, b on FBP) |
| cfp, cfn              | output    | feedback chopper to the Cf bottom plates         |
| vgp, vgn              | input     | virtual grounds, gates of the input pair         |
| o1p, o1n              | output    | stage-1 outputs                                  |
| vbp, vbpc, vbn, vbnc  | input     | bias lines of stage 1                            |
| vcmfb                 | input     | common-mode control of the split sinks           |
| ip1, ip1b, ip2, ip2b  | input     | phases of the input chopper                      |
| fp1, fp1b, fp2, fp2b  | input     | phases of the feedback chopper                   |
| c1, c1b, c2, c2b      | input     | phases of the stage-1 choppers                   |
| rstf                  | input     | reset of the stage-1 outputs                     |
| pda                   | input     | power-down park of the stage-1 outputs           |

## 3. Sign-off

The results of `signoff run signoff/core.toml --only drc,lvs,pex` are given
in the following table.

| Check | Result                                                                 |
|-------|------------------------------------------------------------------------|
| drc   | no violation in the kit's KLayout deck or in Magic's full rules        |
| lvs   | 124 schematic devices and 33 ports match, in the port order of the configuration |
| pex   | 1741 fF of wiring capacitance, no resistors                            |
| area  | 30085 um2 (116.6 um x 257.9 um)                                        |

The extracted netlist holds 173 transistors (83 nfet_01v8, 66 pfet_01v8, 24
pfet_01v8_hvt) and 8 cap_mim_m3_1, which netgen merges to 157 devices.

The core_gain row runs the extracted core in its signal path on the loop
bench, with the other blocks as schematics. The averaged gain from `signoff
sim signoff/core.toml loop --corner CORNER` is given in the following table
(limit 31.68 V/V to 32.32 V/V). The schematic figure comes from the same
command with --schematic.

| Corner  | Extracted (V/V) | Schematic (V/V) |
|---------|-----------------|-----------------|
| tt      | 31.890          | 31.890          |
| ss_cold | 31.866          | 31.836          |
| ff_hot  | 31.908          | 31.905          |

These runs were made at ngspice's default reltol. The sign-off runs at
reltol 1e-4, and its figures are in the results table of the README. signoff
judges a row of kind analog only when every cell of its bench is drawn, and
the blocks around the core have no layout yet, so the core_gain row is on the
pending list although its figure meets the limit at every corner.

## 4. Clock coupling to the virtual grounds

A phase that couples 0.4 fF more to vgp than to vgn gives about 56 uV of
offset, so the difference must stay within 0.05 fF for every phase and for
both outputs. tools/coupling.py reads the extracted netlist and sums the
capacitors between each of these nets and vgp and vgn. It fails where a
difference exceeds 0.05 fF, where a net is missing or where the netlist cannot
be read. `make coupling` extracts the core with `signoff extract
signoff/core.toml core` and runs it on build/extracted/core.spice. The
result is given in the following table.

| Net                                 | To vgp (fF) | To vgn (fF) | Difference (fF) |
|-------------------------------------|-------------|-------------|-----------------|
| ip1, ip1b, ip2, ip2b                | 0           | 0           | 0               |
| fp1, fp1b, fp2, fp2b                | 0           | 0           | 0               |
| c1, c1b, c2, c2b, rstf              | 0           | 0           | 0               |
| FBP, FBN                            | 0           | 0           | 0               |

Magic writes no coupling capacitor between any of these nets and the virtual
grounds, because no shape of theirs lies within its coupling distance. The
largest capacitances of vgp and vgn are to tail (18.71 fF and 18.72 fF), to
VSS (14.44 fF and 14.13 fF), to each other (10.51 fF) and to their own drains
(7.29 fF and 7.31 fF). The cross terms to the other drain are 0.015 fF and
0.016 fF. The VSS terms differ by 0.31 fF because the VSS shield tracks
cross the vgp strap on their way to the VSS trunk, which adds to the
capacitance to ground only.

## 5. Chopper on-resistance, extracted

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

Every row of the amplifier's configuration simulates the core extracted,
the offset rows with 30 mismatch samples each, so the layout's coupling and
the drawn chopper count in them. Their figures are in the results table of
the README. Without mismatch, a copy of the offset bench on the extracted
core with the 7 um x 7 um boost capacitor, outside CI in a configuration that
is not kept, gave -0.63 uV at tt, against less than 0.00001 uV with the core
as a schematic.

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
folding-node switch of phase 2, from fp to sp like SNP1 in the connection
table of the layout script. The fault entry of signoff/core.toml remakes the
layout with `make layout`, and lvs reports unmatched sp and sn nets.
`signoff run signoff/core.toml --only faults` passed with it caught on the
layout with the 8 um x 8 um boost capacitor.

## 8. Open items

Charge injection of the drawn switches has not been simulated (pending
chopper_injection). The chopper schematic discharges the boosted gate
through two cascodes, MGU and MGC (chopper document, section 1), and the
switch tiles do not hold MGU yet, so LVS of the core does not match the
schematic until they do.
