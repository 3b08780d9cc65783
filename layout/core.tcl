# =============================================================================
# core.tcl  Magic layout of the choppers and stage 1
# =============================================================================

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# name  {type  unit W  L  units  {d g s b}}; units merge back in parallel

array set device {
    MT    {pfet_01v8  2     8     12  {tail vbp AVDD AVDD}}
    M1P   {pfet_01v8  8     1.5   12  {dp vgp tail tail}}
    M1N   {pfet_01v8  8     1.5   12  {dn vgn tail tail}}
    MD    {pfet_01v8  8     1.5   4   {tail tail tail tail}}
    MPCP  {pfet_01v8  8     0.5   4   {fp VSS dp dp}}
    MPCN  {pfet_01v8  8     0.5   4   {fn VSS dn dn}}
    MSKP  {nfet_01v8  2.5   20    5   {fp vbn VSS VSS}}
    MSKN  {nfet_01v8  2.5   20    5   {fn vbn VSS VSS}}
    MSCP  {nfet_01v8  2.5   20    2   {fp vcmfb VSS VSS}}
    MSCN  {nfet_01v8  2.5   20    2   {fn vcmfb VSS VSS}}
    SNP1  {nfet_01v8  2     0.15  1   {fp c1 sp VSS}}
    SNN1  {nfet_01v8  2     0.15  1   {fn c1 sn VSS}}
    SNP2  {nfet_01v8  2     0.15  1   {fp c2 sn VSS}}
    SNN2  {nfet_01v8  2     0.15  1   {fn c2 sp VSS}}
    MCNP  {nfet_01v8  4     2     2   {o1p vbnc sp VSS}}
    MCNN  {nfet_01v8  4     2     2   {o1n vbnc sn VSS}}
    MCPP  {pfet_01v8  8     1     2   {o1p vbpc qp AVDD}}
    MCPN  {pfet_01v8  8     1     2   {o1n vbpc qn AVDD}}
    SPP1  {pfet_01v8  4     0.15  1   {qp c1b up AVDD}}
    SPN1  {pfet_01v8  4     0.15  1   {qn c1b un AVDD}}
    SPP2  {pfet_01v8  4     0.15  1   {qn c2b up AVDD}}
    SPN2  {pfet_01v8  4     0.15  1   {qp c2b un AVDD}}
    MSRP  {pfet_01v8  2     8     1   {up vbp AVDD AVDD}}
    MSRN  {pfet_01v8  2     8     1   {un vbp AVDD AVDD}}
    MPKP  {nfet_01v8  0.42  0.15  1   {o1p pda VSS VSS}}
    MPKN  {nfet_01v8  0.42  0.15  1   {o1n pda VSS VSS}}
    MRS   {nfet_01v8  1     0.15  1   {o1p rstf o1n VSS}}
    MPKFP {nfet_01v8  0.42  0.15  1   {fp pda VSS VSS}}
    MPKFN {nfet_01v8  0.42  0.15  1   {fn pda VSS VSS}}
    MPKUP {nfet_01v8  0.42  0.5   1   {up pda VSS VSS}}
    MPKUN {nfet_01v8  0.42  0.5   1   {un pda VSS VSS}}
    MPKQP {nfet_01v8  0.42  0.5   1   {qp pda VSS VSS}}
    MPKQN {nfet_01v8  0.42  0.5   1   {qn pda VSS VSS}}
}

# One switch of chopper_tg, a line a device: {row name type W L {d g s b} x
# orientation}, with x from the tile's trunk margin. IN, OUT, P and PB are the
# switch's ports, and gate, top, pgate, bottom, stack and cascode its own
# nodes, each of which needs a track in the channel lists below. Room is left
# at the end of the NMOS row, from x = 18.7 to 19.9.

set switch {
    n  MGC  nfet_01v8      0.42  0.15  {cascode AVDD stack VSS} 4.675   down
    n  MN   nfet_01v8      2     0.15  {OUT gate IN VSS}        6.825   up
    n  MBI  nfet_01v8      0.84  0.15  {bottom gate IN VSS}     8.975   up
    n  MPG  nfet_01v8      0.42  0.15  {pgate gate bottom VSS}  11.125  up
    n  MPE  nfet_01v8      0.42  0.15  {pgate P bottom VSS}     12.705  up
    n  MBD  nfet_01v8      0.42  0.15  {bottom PB VSS VSS}      14.285  up
    n  MGD  nfet_01v8      0.42  0.5   {stack PB VSS VSS}       16.04   down
    n  MGU  nfet_01v8      0.42  0.15  {gate top cascode VSS}   17.795  down
    p  MCH  pfet_01v8_hvt  0.42  1     {AVDD gate top top}      5.1     down
    p  MTR  pfet_01v8_hvt  0.84  0.15  {top pgate gate top}     7.675   up
    p  MPU  pfet_01v8_hvt  0.42  0.15  {AVDD P pgate AVDD}      11.225  up
    p  MP   pfet_01v8      2     0.15  {OUT PB IN AVDD}         13.375  up
    c  CB   cap_mim_m3_1   8     8     {top bottom}             8.73    up
}
set tile 20.5

# n-well joins of MCH to MTR and of MPU to MP
set tile_wells {{6.5 6.7} {12.2 12.4}}

# row, base, channels {side first-track order}, from the chopper's foot and
# named for the left half; the bridges lie lowest
set chopper_rows {
    n  15.2  {lo 7.6 {VSS AVDD top bottom pgate A YA YB P1B P2B}  hi 20.5 {gate cascode stack VSS P1 P2 P1B P2B}}
    p  32.3  {lo 26.8 {top gate pgate AVDD A YA YB}  hi 37.7 {pgate top AVDD P1 P2 P1B P2B}}
    c  45.3  {lo 43.3 {top bottom}}
}
set bridges {VSS YA VSS YB VSS P1 P1B P2 P2B}

# chopper, a, b, ya, yb, p1, p1b, p2, p2b
set choppers {
    in {INP INN cip cin ip1 ip1b ip2 ip2b}
    fb {FBN FBP cfp cfn fp1 fp1b fp2 fp2b}
}

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# stage-1 axis, also each chopper's, and the pair's axis

set width     139.0
set axis      69.5
set pair_axis 35.0

# supply straps on metal4, {x1 x2}, mirrored on the right edge
set straps(VSS)  {0.0 3.0}
set straps(AVDD) {3.6 6.6}

# metal2 trunks; a P net and its N twin stand at mirrored x
array set trunk {tail {7.4 131.6}  up 8.1  un 130.9  o1p 8.8  o1n 130.2  fp 9.5  fn 129.5
                 qp 10.2  qn 128.8  dp 12.0  dn 58.0  vgp 14.0  vgn 56.0}
foreach {p n} {vgp vgn  dp dn  fp fn  sp sn  qp qn  up un  o1p o1n} { set twin($p) $n; set twin($n) $p }

# tracks run out to both edges, labelled on the left
set edge_nets {c1 c1b c2 c2b rstf pda ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b}

set ports [concat {AVDD VSS INP INN cip cin FBP FBN cfp cfn vgp vgn o1p o1n vbp vbpc vbn vbnc vcmfb} $edge_nets]

# -----------------------------------------------------------------------------
# Painting
# -----------------------------------------------------------------------------

proc grid {value} { format %.3f [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc pad {layers x y hx {hy {}}} {
    if {$hy eq ""} { set hy $hx }
    foreach layer $layers { rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}] }
}

proc via1 {x y {lying 0}} { pad {metal1 metal2} $x $y [expr {$lying ? 0.18 : 0.13}] [expr {$lying ? 0.13 : 0.18}]; pad via1 $x $y 0.13 }
proc via2 {x y} { pad metal2 $x $y 0.185; pad metal3 $x $y 0.2; pad via2 $x $y 0.14 }
proc via3 {x y} { pad {metal3 metal4} $x $y 0.2; pad via3 $x $y 0.16 }

proc label_port {net layer x y} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer; port make
}

proc place_cell {name type params cx cy {turn {}}} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    select cell $name
    if {$turn ne ""} { {*}$turn }
    lassign [box values] x1 y1 x2 y2
    move to [grid [expr {$cx - ($x2 - $x1) / 2.0}]]um [grid [expr {$cy - ($y2 - $y1) / 2.0}]]um
    select clear
}

# Offsets of the kit's single-finger generator: S/D stripes at L/2 + 0.145
# from the centre, gate pads at W/2 + 0.275 (NMOS) or 0.32 (PMOS), the ring
# side at W/2 + 0.785 or 0.83. Up puts the gate above and the S/D and body
# drops below; a flipped unit has its source on the right. A drop is {net x
# y side}, side lo or hi.

proc unit {name type w l nets cx base orient {flip 0}} {
    global drops
    lassign $nets d g s b
    set p [string match pfet* $type]
    set cy [expr {$base + ($w + ($p ? 2.19 : 2.1)) / 2.0}]
    place_cell $name $type [list w $w l $l nf 1 [expr {$orient eq "up" ? "viagb" : "viagt"}] 100] $cx $cy

    set sx    [expr {$flip ? -1 : 1}]
    set dx    [expr {$sx * ($l / 2.0 + 0.145)}]
    set gate  [expr {$w / 2.0 + ($p ? 0.32 : 0.275)}]
    set ring  [expr {$w / 2.0 + ($p ? 0.83 : 0.785)}]
    lassign [expr {$orient eq "up" ? {1 lo hi} : {-1 hi lo}}] sign sd gside

    # source, drain and body, the ring's metal1 closed at both ends
    set xb [expr {$cx - $sx * ($l / 2.0 + 0.6)}]
    set yb [expr {$cy - $sign * $ring}]
    foreach x [list [expr {$cx - $dx}] [expr {$cx + $dx}]] { via1 $x $cy }
    foreach side {-1 1} { pad metal1 [expr {$cx + $side * ($l / 2.0 + 0.65)}] $yb 0.15 0.115 }
    via1 $xb $yb
    lappend drops [list $s [expr {$cx - $dx}] $cy $sd] [list $d [expr {$cx + $dx}] $cy $sd] [list $b $xb $yb $sd]

    # both gate pads grown to the metal1 minimum area
    set yg [expr {$cy + $sign * $gate}]
    foreach y [list $yg [expr {$cy - $sign * $gate}]] { pad metal1 $cx $y 0.18 0.13 }

    # a dummy ties its gate to its source on metal1
    if {$g eq $s && $g eq $d} {
        set xs [expr {$cx - $dx}]
        rect metal1 [expr {$xs - 0.115}] $cy [expr {$xs + 0.115}] [expr {$yg - $sign * 0.115}]
        rect metal1 [expr {$xs - $sx * 0.115}] [expr {$yg - 0.115}] $cx [expr {$yg + 0.115}]
    } else {
        via1 $cx $yg 1
        lappend drops [list $g $cx $yg $gside]
    }
}

# sink turned a quarter: drain on top, gate strip right, ring strip left
proc turned_unit {name type w l nets cx base} {
    global drops
    lassign $nets d g s b
    set cy   [expr {$base + ($l + 1.96) / 2.0}]
    place_cell $name $type [list w $w l $l nf 1 viagb 100] $cx $cy {rotate 90}
    lassign [list [expr {$cy + $l / 2.0 + 0.145}] [expr {$cy - $l / 2.0 - 0.145}] [expr {$cy - $l / 2.0 + 0.4}]] ytop ybot yfoot
    lassign [list [expr {$cx + $w / 2.0 + 0.275}] [expr {$cx - $w / 2.0 - 0.785}]] xg xb
    foreach y [list $ytop $ybot] { via1 $cx $y 1 }
    foreach x [list $xg $xb] { via1 $x $yfoot }
    lappend drops [list $d $cx $ytop hi] [list $s $cx $ybot lo] [list $g $xg $yfoot lo] [list $b $xb $yfoot lo]
}

# boost capacitor, its top plate brought down below it
proc capacitor {name w l nets cx base flip} {
    global drops
    lassign $nets top bottom
    set cy [expr {$base + 2.5 + $l / 2.0}]
    place_cell $name cap_mim_m3_1 [list w $w l $l] $cx $cy [expr {$flip ? "sideways" : ""}]

    set edge [expr {$cy - $l / 2.0 - 0.2}]
    pad metal4 $cx [expr {$edge - 0.6}] 0.6 1.1
    pad metal3 $cx [expr {$edge - 1.75}] 0.2 0.45
    via3 $cx [expr {$edge - 1.5}]
    via2 $cx [expr {$edge - 2.0}]
    set xb [expr {$cx + ($flip ? -1 : 1) * ($w / 2.0 - 0.15)}]
    via2 $xb [expr {$edge + 0.5}]
    lappend drops [list $top $cx [expr {$edge - 2.0}] lo] [list $bottom $xb [expr {$edge + 0.5}] lo]
}

proc next_unit {name} {
    lassign $::device($name) type w l count nets
    return [list ${name}_[incr ::placed($name)] $type $w $l $nets]
}

# stage-1 row of {name offset}, the right half flipped
proc row {x0 base orient units} {
    foreach {name offset} $units {
        unit {*}[next_unit $name] [expr {$x0 + $offset}] $base $orient [expr {$offset > 0}]
    }
}

# -----------------------------------------------------------------------------
# Tracks and trunks
# -----------------------------------------------------------------------------
# A channel brings the drops of one side onto tracks listed from the bottom
# at 0.7 um. A track runs over its drops to its trunks, the straps or both
# edges, and a twin's track covers its twin's span, so both run one length.

proc ends_of {net} {
    global trunk straps width edge_nets
    set ends [expr {[info exists trunk($net)] ? $trunk($net) : {}}]
    if {[info exists straps($net)]} { set x [expr {[lindex $straps($net) 0] + 0.4}]; lappend ends $x [expr {$width - $x}] }
    if {$net in $edge_nets} { lappend ends 0.2 [expr {$width - 0.2}] }
    return $ends
}

proc track {net y xs} {
    set xs [lsort -real $xs]
    rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
    lappend ::tracks($net) [list $y [lindex $xs 0]]
}

proc channel {side y0 order} {
    global drops alias twin
    set rest {}
    foreach drop $drops {
        lassign $drop net x y dside
        if {$dside ne $side} { lappend rest $drop; continue }
        set name [expr {[info exists alias($net)] ? $alias($net) : $net}]
        set slot [lsearch -exact $order $name]
        if {$slot < 0} { error "$net has no track in {$order}" }
        # a supply drop stops on the supply track nearest its row
        if {$side eq "lo" && $name in {AVDD VSS}} { set slot [lindex [lsearch -all -exact $order $name] end] }
        set yt [expr {$y0 + $slot * 0.7}]
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yt
        via2 $x $yt
        lappend xs($net) $x
        set at($net) $yt
    }
    set drops $rest

    foreach net [array names xs] {
        # close pads of one net are bridged, or they would break the spacing
        set sorted [lsort -real $xs($net)]
        foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
            if {$b - $a < 0.6} { rect metal2 $a [expr {$at($net) - 0.185}] $b [expr {$at($net) + 0.185}] }
        }
        set ends [concat $xs($net) [ends_of $net]]
        if {[info exists twin($net)]} { lappend ends {*}[ends_of $twin($net)] }
        if {[info exists twin($net)] && [info exists xs($twin($net))]} { lappend ends {*}$xs($twin($net)) }
        track $net $at($net) $ends
    }

    # every other supply slot is a shield track
    foreach net $order index [lsearch -all $order *] {
        if {$net in {AVDD VSS} && !([info exists at($net)] && abs($at($net) - $y0 - $index * 0.7) < 0.01)} {
            track $net [expr {$y0 + $index * 0.7}] [ends_of $net]
        }
    }
}

# trunks last, each from its lowest to its highest track, or to its twin's
proc draw_trunks {} {
    global trunk tracks twin
    foreach net [array names trunk] {
        set ys [lmap item $tracks($net) {lindex $item 0}]
        set span [concat $ys [lmap item [expr {[info exists twin($net)] ? $tracks($twin($net)) : {}}] {lindex $item 0}]]
        foreach x $trunk($net) {
            rect metal2 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$span] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$span]
            foreach y $ys { via2 $x $y }
        }
    }
}

# -----------------------------------------------------------------------------
# Chopper
# -----------------------------------------------------------------------------
# Tiles 2 and 4 mirror 1 and 3 about the axis, where the ports' trunks
# stand. A net of both halves (phases, ya, yb) is two halves joined on a
# bridge; a right-half net takes the track of its mirror.

proc chopper {prefix pins y0} {
    global switch tile tile_wells chopper_rows bridges axis trunk alias
    lassign $pins a b ya yb p1 p1b p2 p2b
    set roles [dict create A $a YA $ya YB $yb P1 $p1 P1B $p1b P2 $p2 P2B $p2b]

    # axis trunks: left name, right name, place from the axis
    foreach {left right index} [list $p1@L $p1@R 0 $p1b@L $p1b@R 1 $p2@L $p2@R 2 $p2b@L $p2b@R 3 \
                                     $ya@L $yb@R 4 $yb@L $ya@R 5 $a $b 6] {
        set trunk($left)  [expr {$axis - 0.5 - $index * 0.7}]
        set trunk($right) [expr {$axis + 0.5 + $index * 0.7}]
        set alias($left)  [set alias($right) [lindex [split $left @] 0]]
    }

    # tiles: number, left edge, in, out, p, pb, mirrored
    set tiles [list \
        3 [expr {$axis - 4.7 - 2 * $tile}] $a $yb@L $p2@L $p2b@L 0 \
        1 [expr {$axis - 4.7 - $tile}]     $a $ya@L $p1@L $p1b@L 0 \
        2 [expr {$axis + 5.4}]             $b $yb@R $p1@R $p1b@R 1 \
        4 [expr {$axis + 5.4 + $tile}]     $b $ya@R $p2@R $p2b@R 1]
    foreach {k left in out p pb mirrored} $tiles {
        foreach role {gate top pgate bottom stack cascode} offset {0.5 1.2 1.9 2.6 {} {}} {
            set alias($prefix$role$k) $role
            if {$offset ne ""} { set trunk($prefix$role$k) [expr {$mirrored ? $left + $tile - $offset : $left + $offset}] }
        }
    }

    foreach {row base channels} $chopper_rows {
        set base [expr {$y0 + $base}]
        foreach {k left in out p pb mirrored} $tiles {
            set map [dict create IN $in OUT $out P $p PB $pb]
            foreach {unit_row name type w l nets x orient} $switch {
                if {$unit_row ne $row} { continue }
                set mapped [lmap net $nets {expr {[dict exists $map $net] ? [dict get $map $net] :
                    ([info exists alias($prefix$net$k)] ? "$prefix$net$k" : $net)}}]
                set cx [expr {$mirrored ? $left + $tile - $x : $left + $x}]
                if {$row eq "c"} { capacitor ${prefix}_$name$k $w $l $mapped $cx $base $mirrored; continue }
                unit ${prefix}_$name$k $type $w $l $mapped $cx $base $orient $mirrored
            }
            foreach join [expr {$row eq "p" ? $tile_wells : {}}] {
                set xs [lmap x $join {expr {$mirrored ? $left + $tile - $x : $left + $x}}]
                rect nwell [lindex $xs 0] $base [lindex $xs 1] [expr {$base + 2.61}]
            }
        }
        foreach {side first order} $channels {
            set order [lmap role $order {expr {[dict exists $roles $role] ? [dict get $roles $role] : $role}}]
            channel $side [expr {$y0 + $first}] $order
        }
    }

    # bridges, each over both trunks of its net
    foreach role $bridges index [lsearch -all $bridges *] {
        set yt [expr {$y0 + 0.6 + $index * 0.7}]
        if {$role eq "VSS"} { track VSS $yt [ends_of VSS]; continue }
        set net [dict get $roles $role]
        foreach half {L R} { track $net@$half $yt [concat $trunk($net@L) $trunk($net@R) [ends_of $net]] }
    }
    return [expr {$y0 + 56.0}]
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

drc off
snap internal
units microns
load core
set drops {}

# --- input pair --------------------------------------------------------------
# ABBA in two rows with end dummies, in one n-well, gates into one shielded
# channel between the rows, virtual-ground straps down to the bottom edge

set offsets {-19.045 -16.115 -13.185 -10.255 -7.325 -4.395 -1.465 1.465 4.395 7.325 10.255 13.185 16.115 19.045}
row $pair_axis 4.7 up [concat {*}[lmap name {MD M1N M1P M1P M1N M1N M1P M1P M1N M1N M1P M1P M1N MD} x $offsets {list $name $x}]]
channel lo 1.0   {dp tail dn}
channel hi 16.09 {VSS vgp vgn}
row $pair_axis 21.29 down [concat {*}[lmap name {MD M1P M1N M1N M1P M1P M1N M1N M1P M1P M1N M1N M1P MD} x $offsets {list $name $x}]]
channel lo 18.19 {VSS vgp vgn VSS}
channel hi 33.8  {tail dp dn}
rect nwell [expr {$pair_axis - 20.6}] 14.0 [expr {$pair_axis + 20.6}] 22.2
foreach net {vgp vgn} {
    set x $trunk($net)
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 17.0
    label_port $net metal2 $x 0.2
}

# p+ ring tied to the gate channel's VSS tracks, VSS plate on metal4
set rx1 [expr {$pair_axis - 22.0}]
set rx2 [expr {$pair_axis + 22.0}]
lassign {3.45 32.73} ry1 ry2
foreach {x1 y1 x2 y2 cx cy} [list $rx1 $ry1 $rx2 $ry1 -0.35 0.17  $rx1 $ry2 $rx2 $ry2 -0.35 0.17 \
                                  $rx1 $ry1 $rx1 $ry2 0.17 -0.65  $rx2 $ry1 $rx2 $ry2 0.17 -0.65] {
    foreach layer {psd li metal1} { rect $layer [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}] }
    foreach layer {psc viali} { rect $layer [expr {$x1 - $cx}] [expr {$y1 - $cy}] [expr {$x2 + $cx}] [expr {$y2 + $cy}] }
}
rect metal4 [expr {$pair_axis - 22.2}] 0 [expr {$pair_axis + 22.2}] 36.0
foreach y {16.09 18.19 20.29} {
    foreach x [list $rx1 $rx2] { via1 $x $y; via2 $x $y }
    foreach x {-15 -5 5 15} { via3 [expr {$pair_axis + $x}] $y }
}

# --- sinks ---------------------------------------------------------------------
# Turned units beside the pair, of the bias replica's 2.5 um finger. The
# split sinks are common-centroid, and the five sink units a side interleave
# so that their centroids lie 0.2 of a pitch apart and each mirrors its twin.

set sinks {MSCP MSCN MSKP MSKN MSKN MSKP MSKP MSKN MSKN MSKP MSKP MSKN MSCN MSCP}
foreach name $sinks index [lsearch -all $sinks *] {
    turned_unit {*}[next_unit $name] [expr {61.3 + 5.0 * $index}] 6.3
}
channel lo 3.6 {VSS vbn vcmfb}
channel hi 36.6 {VSS VSS dp fp VSS fn dn VSS}

# --- PMOS cascodes -------------------------------------------------------------
# P and N alternate, each facing its twin across the axis. A cascode's
# mismatch is divided by its own gain, so it needs no common centroid.

row $pair_axis 42.8 up {MPCP -13.65 MPCN -9.75 MPCP -5.85 MPCN -1.95
                        MPCP 1.95 MPCN 5.85 MPCP 9.75 MPCN 13.65}
channel lo 36.6  {VSS VSS dp fp VSS fn dn VSS}
channel hi 54.19 {VSS}

# --- tail and PMOS sources ----------------------------------------------------
# The sources are units of the tail's own 2 um finger, side by side in the
# middle of the lower tail row, each the mirror of the other.

row $axis 59.7 up {MT -33.005 MT -23.575 MT -14.145 MSRP -4.715 MSRN 4.715 MT 14.145 MT 23.575 MT 33.005}
channel lo 55.6  {AVDD up tail un AVDD}
channel hi 65.09 {vbp}
row $axis 66.39 down {MT -23.575 MT -14.145 MT -4.715 MT 4.715 MT 14.145 MT 23.575}
channel lo 65.09 {vbp}
channel hi 71.78 {AVDD up tail un AVDD}
rect nwell [expr {$axis - 38.4}] 59.7 [expr {$axis + 38.4}] 70.58

# --- PMOS cascodes and switches ------------------------------------------------

row $axis 82.89 up {MCPP -7.375 MCPN -4.945 SPP1 -2.37 SPP2 -0.79
                    SPN2 0.79 SPN1 2.37 MCPP 4.945 MCPN 7.375}
rect nwell [expr {$axis - 8.7}] 82.89 [expr {$axis + 8.7}] 89.08
channel lo 75.99 {AVDD o1p qp up un qn o1n AVDD}
channel hi 94.28 {vbpc c1b c2b}

# --- NMOS cascodes, switches and park devices ----------------------------------
# The parks of up, un, qp and qn stand outermost, with their tracks outside
# those of the folding nodes.

row $axis 106.8 up {MPKUP -18.7 MPKQP -16.8 MPKFP -14.89 MPKP -13.31 MCNP -10.235 MCNN -6.805
                   SNP1 -3.73 SNP2 -2.15 MRS 0 SNN2 2.15 SNN1 3.73
                   MCNP 6.805 MCNN 10.235 MPKN 13.31 MPKFN 14.89 MPKQN 16.8 MPKUN 18.7}
channel lo 97.1  {VSS up qp VSS o1p fp sp sn fn o1n VSS qn un VSS}
channel hi 114.1 {pda vbnc c1 rstf c2}

# --- choppers ------------------------------------------------------------------

set y 119.0
foreach {prefix pins} $choppers { set height [chopper $prefix $pins $y]; set y [expr {$height + 1.4}] }

# --- trunks, straps and pins ---------------------------------------------------

draw_trunks
foreach net {VSS AVDD} {
    lassign $straps($net) x1 x2
    foreach left [list $x1 [expr {$width - $x2}]] {
        rect metal4 $left 0 [expr {$left + $x2 - $x1}] $height
        foreach item $tracks($net) { foreach dx {0.6 1.5 2.4} { via3 [expr {$left + $dx}] [lindex $item 0] } }
    }
    label_port $net metal4 [expr {($x1 + $x2) / 2.0}] [expr {$height / 2.0}]
}

# an edge net on its track at the left edge, another on its trunk or track
foreach net $ports {
    if {[info exists straps($net)] || $net in {vgp vgn}} { continue }
    set name [expr {[info exists tracks($net@L)] ? "$net@L" : $net}]
    set item [lindex $tracks($name) [expr {max(0, [lsearch -index 1 -real -exact $tracks($name) 0.2])}]]
    if {[info exists trunk($name)] && $net ni $edge_nets} {
        label_port $net metal2 [lindex $trunk($name) 0] [lindex $item 0]
    } else {
        label_port $net metal3 [expr {max([lindex $item 1], 0.3)}] [lindex $item 0]
    }
}

if {[llength $drops] > 0} { error "drops left without a track: $drops" }
foreach {name spec} [array get device] {
    if {$placed($name) != [lindex $spec 3]} { error "$name has [lindex $spec 3] units, $placed($name) drawn" }
}

select top cell
puts "core: [box values] um"
gds write core
quit -noprompt
