# =============================================================================
# core.tcl  Magic layout of the choppers and stage 1
# =============================================================================
# Run from build/layout by the Makefile, which gives Magic its own HOME.

# -----------------------------------------------------------------------------
# Device sizes
# -----------------------------------------------------------------------------
# name  {type  W(total)  L  units}. A device of n units is drawn as n
# separate fingers of W/n each, which merge back in parallel in the extracted
# netlist. The chopper rows hold one switch of each chopper per entry.

array set size {
    MN    {nfet_01v8      2     0.15  1}
    MP    {pfet_01v8      2     0.15  1}
    CB    {cap_mim_m3_1   8     8     1}
    MCH   {pfet_01v8_hvt  0.42  1     1}
    MTR   {pfet_01v8_hvt  0.84  0.15  1}
    MBI   {nfet_01v8      0.84  0.15  1}
    MPG   {nfet_01v8      0.42  0.15  1}
    MPE   {nfet_01v8      0.42  0.15  1}
    MPU   {pfet_01v8_hvt  0.42  0.15  1}
    MBD   {nfet_01v8      0.42  0.15  1}
    MGC   {nfet_01v8      0.42  0.15  1}
    MGD   {nfet_01v8      0.42  0.5   1}

    MT    {pfet_01v8      24    8     12}
    M1P   {pfet_01v8      96    1.5   12}
    M1N   {pfet_01v8      96    1.5   12}
    MPCP  {pfet_01v8      32    0.5   4}
    MPCN  {pfet_01v8      32    0.5   4}
    MSKP  {nfet_01v8      12.5  20    5}
    MSKN  {nfet_01v8      12.5  20    5}
    MSCP  {nfet_01v8      5     20    2}
    MSCN  {nfet_01v8      5     20    2}
    SNP1  {nfet_01v8      2     0.15  1}
    SNN1  {nfet_01v8      2     0.15  1}
    SNP2  {nfet_01v8      2     0.15  1}
    SNN2  {nfet_01v8      2     0.15  1}
    MCNP  {nfet_01v8      8     2     2}
    MCNN  {nfet_01v8      8     2     2}
    MCPP  {pfet_01v8      16    1     2}
    MCPN  {pfet_01v8      16    1     2}
    SPP1  {pfet_01v8      4     0.15  1}
    SPN1  {pfet_01v8      4     0.15  1}
    SPP2  {pfet_01v8      4     0.15  1}
    SPN2  {pfet_01v8      4     0.15  1}
    MSRP  {pfet_01v8      2     8     1}
    MSRN  {pfet_01v8      2     8     1}
    MPKP  {nfet_01v8      0.42  0.15  1}
    MPKN  {nfet_01v8      0.42  0.15  1}
    MRS   {nfet_01v8      1     0.15  1}
    MPKFP {nfet_01v8      0.42  0.15  1}
    MPKFN {nfet_01v8      0.42  0.15  1}
}

# -----------------------------------------------------------------------------
# Connections
# -----------------------------------------------------------------------------
# Stage 1 as in its sheet, {d g s b}. The chopper switch is a template in
# which IN, OUT, P, PB and the switch number K are replaced.

array set nets {
    MT    {tail vbp AVDD AVDD}
    M1P   {dp vgp tail tail}
    M1N   {dn vgn tail tail}
    MPCP  {fp VSS dp dp}
    MPCN  {fn VSS dn dn}
    MSKP  {fp vbn VSS VSS}
    MSKN  {fn vbn VSS VSS}
    MSCP  {fp vcmfb VSS VSS}
    MSCN  {fn vcmfb VSS VSS}
    SNP1  {fp c1 sp VSS}
    SNN1  {fn c1 sn VSS}
    SNP2  {fp c2 sn VSS}
    SNN2  {fn c2 sp VSS}
    MCNP  {o1p vbnc sp VSS}
    MCNN  {o1n vbnc sn VSS}
    MCPP  {o1p vbpc qp AVDD}
    MCPN  {o1n vbpc qn AVDD}
    SPP1  {qp c1b up AVDD}
    SPN1  {qn c1b un AVDD}
    SPP2  {qn c2b up AVDD}
    SPN2  {qp c2b un AVDD}
    MSRP  {up vbp AVDD AVDD}
    MSRN  {un vbp AVDD AVDD}
    MPKP  {o1p pda VSS VSS}
    MPKN  {o1n pda VSS VSS}
    MRS   {o1p rstf o1n VSS}
    MPKFP {fp pda VSS VSS}
    MPKFN {fn pda VSS VSS}
}

array set template {
    MN    {OUT gateK IN VSS}
    MP    {OUT PB IN AVDD}
    CB    {topK bottomK}
    MCH   {AVDD gateK topK topK}
    MTR   {topK pgateK gateK topK}
    MBI   {bottomK gateK IN VSS}
    MPG   {pgateK gateK bottomK VSS}
    MPE   {pgateK P bottomK VSS}
    MPU   {AVDD P pgateK AVDD}
    MBD   {bottomK PB VSS VSS}
    MGC   {gateK AVDD stackK VSS}
    MGD   {stackK PB VSS VSS}
}

# chopper prefix, a, b, ya, yb, p1, p1b, p2, p2b
set choppers {
    in {INP INN cip cin ip1 ip1b ip2 ip2b}
    fb {FBN FBP cfp cfn fp1 fp1b fp2 fp2b}
}

set ports {AVDD VSS INP INN cip cin FBP FBN cfp cfn vgp vgn o1p o1n vbp vbpc
           vbn vbnc vcmfb ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b c1 c1b c2 c2b
           rstf pda}

# -----------------------------------------------------------------------------
# Rules of the drawing
# -----------------------------------------------------------------------------

set pitch    0.7
set wtrack   0.4
set wdrop    0.2
set wtrunk   0.3
set welgap   1.8
set rowgap   1.2

# -----------------------------------------------------------------------------
# Painting
# -----------------------------------------------------------------------------

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# pads 0.26 x 0.36, upright or lying (the gate pads, which sit close above
# the S/D stripes)
proc via1 {x y {lying 0}} {
    set dx [expr {$lying ? 0.18 : 0.13}]
    set dy [expr {$lying ? 0.13 : 0.18}]
    paint_box metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    paint_box metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    paint_box via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    paint_box metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    paint_box metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    paint_box metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# -----------------------------------------------------------------------------
# Device units
# -----------------------------------------------------------------------------
# A unit is {instance type w l d g s b ?orientation?}, or {instance
# cap_mim_m3_1 w l top bottom} for a capacitor. An orientation of its own
# (up: gate above, down: gate below) overrides that of the row. The offsets
# below are those of the kit's single-finger generator: S/D stripes at
# L/2 + 0.145 from the centre, gate pads and guard-ring sides at W/2 plus a
# margin that differs for NMOS and PMOS. Every W/nf must lie on a 10 nm
# grid, so that the centre of each unit stays on the 5 nm grid.

proc unit_family {type} {
    if {[string match nfet* $type]} { return n }
    if {[string match pfet* $type]} { return p }
    return c
}

proc unit_halfwidth {unit} {
    lassign $unit name type w l
    if {[unit_family $type] eq "c"} { return [expr {$w / 2.0 + 0.93}] }
    return [expr {$l / 2.0 + 0.8}]
}

proc unit_height {unit} {
    lassign $unit name type w l
    switch [unit_family $type] {
        n { return [expr {$w + 2.1}] }
        p { return [expr {$w + 2.19}] }
        c { return [expr {$l + 2.7}] }
    }
}

proc unit_body {unit} {
    if {[unit_family [lindex $unit 1]] eq "c"} { return "" }
    return [lindex $unit 7]
}

# drops: list of {net x y side}, side lo or hi
proc place_unit {unit cx base orient} {
    lassign $unit name type w l
    if {[llength $unit] > 8} { set orient [lindex $unit 8] }
    set fam [unit_family $type]
    set drops {}

    if {$fam eq "c"} {
        set cy [expr {$base + 2.5 + $l / 2.0}]
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l
        select cell $name
        lassign [box values] x1 y1 x2 y2
        move to [on_grid [expr {$cx - ($x2 - $x1) / 2.0}]]um [on_grid [expr {$cy - ($y2 - $y1) / 2.0}]]um
        select clear
        lassign [lrange $unit 4 5] top bottom

        # top plate down to metal2, its metal3 1.34 um clear of the plate
        set edge [expr {$cy - $l / 2.0 - 0.2}]
        paint_box metal4 [expr {$cx - 0.6}] [expr {$edge + 0.5}] [expr {$cx + 0.6}] [expr {$edge - 1.7}]
        via3 $cx [expr {$edge - 1.5}]
        paint_box metal3 [expr {$cx - 0.2}] [expr {$edge - 1.3}] [expr {$cx + 0.2}] [expr {$edge - 2.2}]
        via2 $cx [expr {$edge - 2.0}]
        lappend drops [list $top $cx [expr {$edge - 2.0}] lo]

        # bottom plate beside the top plate
        set xb [expr {$cx + [unit_halfwidth $unit] - 1.08}]
        via2 $xb [expr {$edge + 0.5}]
        lappend drops [list $bottom $xb [expr {$edge + 0.5}] lo]
        return $drops
    }

    lassign [lrange $unit 4 7] d g s b
    set cy [expr {$base + [unit_height $unit] / 2.0}]
    set ringside [expr {$orient eq "up" ? "viagb" : "viagt"}]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 $ringside 100
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [on_grid [expr {$cx - ($x2 - $x1) / 2.0}]]um [on_grid [expr {$cy - ($y2 - $y1) / 2.0}]]um
    select clear

    set dx     [expr {$l / 2.0 + 0.145}]
    set gate   [expr {$w / 2.0 + ($fam eq "n" ? 0.275 : 0.32)}]
    set ring   [expr {$w / 2.0 + ($fam eq "n" ? 0.785 : 0.83)}]
    set sign   [expr {$orient eq "up" ? 1 : -1}]
    set sdside [expr {$orient eq "up" ? "lo" : "hi"}]
    set gside  [expr {$orient eq "up" ? "hi" : "lo"}]

    # source and drain stripes
    via1 [expr {$cx - $dx}] $cy
    via1 [expr {$cx + $dx}] $cy
    lappend drops [list $s [expr {$cx - $dx}] $cy $sdside]
    lappend drops [list $d [expr {$cx + $dx}] $cy $sdside]

    # body on the guard ring, on the S/D side
    set xb [expr {$cx - $l / 2.0 - 0.6}]
    set yb [expr {$cy - $sign * $ring}]
    paint_box metal1 [expr {$cx - $l / 2.0 - 0.8}] [expr {$yb - 0.115}] [expr {$xb + 0.1}] [expr {$yb + 0.115}]
    via1 $xb $yb
    lappend drops [list $b $xb $yb $sdside]

    # both gate pads grown to the metal1 minimum area
    set yg [expr {$cy + $sign * $gate}]
    foreach y [list $yg [expr {$cy - $sign * $gate}]] {
        paint_box metal1 [expr {$cx - 0.18}] [expr {$y - 0.13}] [expr {$cx + 0.18}] [expr {$y + 0.13}]
    }

    # gate, or a dummy tied to its source on metal1
    if {[string match dummy* $name]} {
        set xs [expr {$cx - $dx}]
        paint_box metal1 [expr {$xs - 0.115}] $cy [expr {$xs + 0.115}] [expr {$yg - $sign * 0.115}]
        paint_box metal1 [expr {$xs - 0.115}] [expr {$yg - 0.115}] $cx [expr {$yg + 0.115}]
    } else {
        via1 $cx $yg 1
        lappend drops [list $g $cx $yg $gside]
    }
    return $drops
}

# -----------------------------------------------------------------------------
# Rows and channels
# -----------------------------------------------------------------------------
# A row is placed from x0 to the right on a common well edge. Neighbours with
# the same body share their guard-ring side. Other PMOS neighbours keep the
# n-well spacing, and capacitors keep 2 um.

proc row_centres {units x0} {
    global welgap
    set centres {}
    set previous ""
    set x $x0
    foreach unit $units {
        set half [unit_halfwidth $unit]
        if {$previous eq ""} {
            set x [expr {$x0 + $half}]
        } else {
            set last [unit_halfwidth $previous]
            set fam [unit_family [lindex $unit 1]]
            if {$fam eq "c"} {
                set x [expr {$x + $last + 2.0 + $half}]
            } elseif {$fam eq [unit_family [lindex $previous 1]] && [unit_body $unit] eq [unit_body $previous]} {
                # a shared ring side only where the ring contacts line up
                if {[lindex $unit 2] == [lindex $previous 2]} {
                    set x [expr {$x + $last + $half - 0.17}]
                } else {
                    set x [expr {$x + $last + $half + 0.4}]
                }
            } else {
                set x [expr {$x + $last + $welgap + $half}]
            }
        }
        lappend centres $x
        set previous $unit
    }
    return $centres
}

proc row_width {units} {
    set centres [row_centres $units 0.0]
    return [expr {[lindex $centres end] + [unit_halfwidth [lindex $units end]]}]
}

# n-wells of one body that do not share a ring side are joined
proc merge_wells {units centres base} {
    global welgap
    foreach left [lrange $units 0 end-1] right [lrange $units 1 end] \
            xl [lrange $centres 0 end-1] xr [lrange $centres 1 end] {
        if {[unit_family [lindex $left 1]] ne "p" || [unit_family [lindex $right 1]] ne "p"} { continue }
        if {[unit_body $left] ne [unit_body $right]} { continue }
        set x1 [expr {$xl + [lindex $left 3] / 2.0 + 0.9}]
        set x2 [expr {$xr - [lindex $right 3] / 2.0 - 0.9}]
        if {$x2 - $x1 > $welgap} { continue }
        set high [expr {min([unit_height $left], [unit_height $right])}]
        paint_box nwell $x1 $base $x2 [expr {$base + $high}]
    }
}

proc row_height {units} {
    set high 0
    foreach unit $units { set high [expr {max($high, [unit_height $unit])}] }
    return $high
}

# drops of a unit before it is placed, {net x side}, in the order of
# place_unit
proc unit_terminals {unit cx orient} {
    lassign $unit name type w l
    if {[llength $unit] > 8} { set orient [lindex $unit 8] }
    if {[unit_family $type] eq "c"} {
        lassign [lrange $unit 4 5] top bottom
        return [list [list $top $cx lo] [list $bottom [expr {$cx + [unit_halfwidth $unit] - 1.08}] lo]]
    }
    lassign [lrange $unit 4 7] d g s b
    set dx [expr {$l / 2.0 + 0.145}]
    set sdside [expr {$orient eq "up" ? "lo" : "hi"}]
    set gside  [expr {$orient eq "up" ? "hi" : "lo"}]
    set result [list [list $s [expr {$cx - $dx}] $sdside] [list $d [expr {$cx + $dx}] $sdside] \
                     [list $b [expr {$cx - $l / 2.0 - 0.6}] $sdside]]
    if {![string match dummy* $name]} { lappend result [list $g $cx $gside] }
    return $result
}

# Track of every net in a channel. A net runs from its drops to its trunk,
# and to the far left where the trunk is not local yet, so nets whose spans
# stay 1 um apart share a track. A given order puts each net on its own track.
proc pack_channel {terminals side {order {}}} {
    global localtrunk mirror_of
    set nets {}
    foreach terminal $terminals {
        lassign $terminal net x tside
        if {$tside ne $side} { continue }
        if {![info exists low($net)]} {
            lappend nets $net
            set low($net) $x
            set high($net) $x
        }
        set low($net) [expr {min($low($net), $x)}]
        set high($net) [expr {max($high($net), $x)}]
    }
    set assignment {}
    if {[llength $order] > 0} {
        foreach net $nets {
            if {[lsearch -exact $order $net] < 0} { error "net $net has no track in $order" }
        }
        set index 0
        foreach net $order { dict set assignment $net $index; incr index }
        return [list $assignment $index]
    }
    set spans {}
    set mirrored {}
    foreach net $nets {
        if {[info exists mirror_of($net)] && [lsearch -exact $nets $mirror_of($net)] >= 0} {
            lappend mirrored $net
            continue
        }
        if {[info exists localtrunk($net)]} {
            set left  [expr {min($low($net), $localtrunk($net))}]
            set right [expr {max($high($net), $localtrunk($net))}]
        } else {
            set left  -1e9
            set right $high($net)
        }
        lappend spans [list $net $left $right]
    }
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + 1.0 > $left} { incr index }
        if {$index == [llength $ends]} { lappend ends $right } else { lset ends $index $right }
        dict set assignment $net $index
    }

    # the right half of a mirrored block takes the tracks of its partners
    foreach net $mirrored {
        dict set assignment $net [dict get $assignment $mirror_of($net)]
    }
    return [list $assignment [llength $ends]]
}

# tracks: array of net -> list of {y xmin xmax}
proc draw_channel {packing ybase drops side} {
    global pitch wdrop tracks
    lassign $packing assignment count
    foreach net [dict keys $assignment] {
        set y [expr {$ybase + 0.6 + [dict get $assignment $net] * $pitch}]
        set xs {}
        foreach drop $drops {
            lassign $drop dnet x y0 dside
            if {$dnet ne $net || $dside ne $side} { continue }
            paint_box metal2 [expr {$x - $wdrop / 2}] $y0 [expr {$x + $wdrop / 2}] $y
            via2 $x $y
            lappend xs $x
        }
        if {[llength $xs] == 0} { continue }
        set xs [lsort -real $xs]

        # close pads of one net are bridged, or they would break the spacing
        foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
            if {$right - $left < 0.6} {
                paint_box metal2 $left [expr {$y - 0.185}] $right [expr {$y + 0.185}]
            }
        }
        lappend tracks($net) [list $y [lindex $xs 0] [lindex $xs end]]
    }
    return [expr {$ybase + 0.6 + $count * $pitch + 0.4}]
}

# places {unit centre} pairs on one well edge above their S/D channel
proc place_row {placed base orient} {
    set drops {}
    foreach item $placed {
        lassign $item unit centre
        set dropped [place_unit $unit $centre $base $orient]
        foreach drop $dropped terminal [unit_terminals $unit $centre $orient] {
            if {[lindex $drop 1] != [lindex $terminal 1]} { error "drop offsets of [lindex $unit 0] disagree" }
        }
        lappend drops {*}$dropped
    }
    return $drops
}

proc draw_placed_row {placed y0 orient {orders {}}} {
    global pitch
    set terminals {}
    set units {}
    set centres {}
    foreach item $placed {
        lassign $item unit centre
        lappend terminals {*}[unit_terminals $unit $centre $orient]
        lappend units $unit
        lappend centres $centre
    }
    set order_lo [expr {[dict exists $orders lo] ? [dict get $orders lo] : {}}]
    set order_hi [expr {[dict exists $orders hi] ? [dict get $orders hi] : {}}]
    set lo [pack_channel $terminals lo $order_lo]
    set hi [pack_channel $terminals hi $order_hi]
    set base [expr {$y0 + 0.6 + [lindex $lo 1] * $pitch + 0.6}]
    set drops [place_row $placed $base $orient]
    merge_wells $units $centres $base
    draw_channel $lo $y0 $drops lo
    set top [expr {$base + [row_height $units] + 0.6}]
    return [draw_channel $hi $top $drops hi]
}

proc draw_row {units x0 y0 {orders {}}} {
    set placed {}
    foreach unit $units centre [row_centres $units $x0] { lappend placed [list $unit $centre] }
    return [draw_placed_row $placed $y0 up $orders]
}

# -----------------------------------------------------------------------------
# Unit lists
# -----------------------------------------------------------------------------

# units of a stage-1 device in order, named NAME_i
proc units_of {device} {
    global size nets
    lassign $size($device) type w l count
    set unit [expr {double($w) / $count}]
    if {abs($unit * 100 - round($unit * 100)) > 1e-6} {
        error "$device: a unit of W=$unit um is off the 10 nm grid of the rows"
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [list ${device}_$i $type [expr {double($w) / $count}] $l {*}$nets($device)]
    }
    return $result
}

# a row from a pattern of device names, each taking its next unit
proc pattern_units {names} {
    global taken
    set result {}
    foreach device $names {
        if {![info exists taken($device)]} { set taken($device) 0 }
        set units [units_of $device]
        set index $taken($device)
        if {$index >= [llength $units]} {
            error "pattern uses more units of $device than it has"
        }
        lappend result [lindex $units $index]
        incr taken($device)
    }
    return $result
}

proc pair_dummy {name} {
    global size
    lassign $size(M1P) type w l count
    return [list $name $type [expr {double($w) / $count}] $l tail tail tail tail]
}

# one switch of a chopper, mirrored by reversing the list
proc switch_units {prefix k in out p pb devices} {
    global size template
    set result {}
    foreach entry $devices {
        lassign [split $entry /] device orientation
        lassign $size($device) type w l
        set terminal {}
        foreach net $template($device) {
            set net [string map [list gateK ${prefix}gate$k topK ${prefix}top$k \
                bottomK ${prefix}bottom$k pgateK ${prefix}pgate$k stackK ${prefix}stack$k] $net]
            set net [string map [list IN $in OUT $out PB $pb] $net]
            if {$net eq "P"} { set net $p }
            lappend terminal $net
        }
        set unit [list ${prefix}_${device}$k $type $w $l {*}$terminal]
        if {$orientation ne ""} { lappend unit $orientation }
        lappend result $unit
    }
    return $result
}

# -----------------------------------------------------------------------------
# Chopper
# -----------------------------------------------------------------------------
# Each switch is a tile of its NMOS, its PMOS and its boost capacitor, with
# the metal2 trunks of its own nodes in the tile margin, so that the boosted
# gate stays short. Tiles run 3, 1 | 2, 4, and 2 and 4 are mirror images of
# 1 and 3 about the centre. The trunks of the chopper's ports stand on that
# axis, a and ya mirroring b and yb, so that both sides of the chopper carry
# the same wiring.

# MGC and MCH face the other way, so that the boosted gate meets only the
# two channels between the NMOS and the PMOS rows.
set chopper_rows {
    {MGC/down MN MBI MPG MPE MBD MGD/down}
    {MCH/down MTR MPU MP}
    {CB}
}
set margin 3.8

proc chopper_block {prefix pins x0 y0} {
    global chopper_rows margin localtrunk mirror_of rowgap pitch tracks
    lassign $pins a b ya yb p1 p1b p2 p2b
    set split [list $p1 $p1b $p2 $p2b $ya $yb]
    set tiles [list \
        [list 3 $a $yb $p2 $p2b 0] [list 1 $a $ya $p1 $p1b 0] \
        [list 2 $b $yb $p1 $p1b 1] [list 4 $b $ya $p2 $p2b 1]]

    # tile width from its widest row
    set widest 0
    foreach devices $chopper_rows {
        set widest [expr {max($widest, [row_width [switch_units $prefix 1 a y p pb $devices]])}]
    }
    set tile [expr {$widest + $margin + 1.0}]

    # mirror partners of the right half
    foreach role {gate top pgate bottom stack} {
        set mirror_of(${prefix}${role}2) ${prefix}${role}1
        set mirror_of(${prefix}${role}4) ${prefix}${role}3
    }
    foreach net [list $p1 $p1b $p2 $p2b] { set mirror_of($net@R) $net@L }
    set mirror_of($yb@R) $ya@L
    set mirror_of($ya@R) $yb@L
    set mirror_of($b) $a

    # bridge tracks below the rows, ya and yb both beside p2b and apart
    # from the other phases
    set bridges [list $ya $p2b $yb "" $p1 $p1b $p2]
    set ybridge {}
    foreach net $bridges { lappend ybridge [expr {$y0 + 0.6 + [llength $ybridge] * $pitch}] }
    set y [expr {[lindex $ybridge end] + 0.4 + $rowgap}]

    set placed {}
    foreach devices $chopper_rows { lappend placed {} }
    set left $x0
    foreach item $tiles {
        lassign $item k in out p pb mirrored
        set side [expr {$mirrored ? "R" : "L"}]
        # the gate trunk lies outermost, beside the top plate, the one
        # neighbour whose swing helps the boost instead of loading it
        foreach role {gate top pgate bottom} index {0 1 2 3} {
            set offset [expr {0.5 + $index * 0.7}]
            set localtrunk(${prefix}$role$k) [expr {$mirrored ? $left + $tile - $offset : $left + $offset}]
        }
        set row 0
        foreach devices $chopper_rows {
            set units {}
            foreach unit [switch_units $prefix $k $in $out $p $pb $devices] {
                foreach index {4 5 6 7} {
                    if {[lsearch -exact $split [lindex $unit $index]] >= 0} {
                        lset unit $index [lindex $unit $index]@$side
                    }
                }
                lappend units $unit
            }
            if {$mirrored} {
                set units [lreverse $units]
                set start [expr {$left + $tile - $margin - [row_width $units]}]
            } else {
                set start [expr {$left + $margin}]
            }
            set list [lindex $placed $row]
            foreach unit $units centre [row_centres $units $start] { lappend list [list $unit $centre] }
            lset placed $row $list
            incr row
        }
        set left [expr {$left + $tile}]

        # port trunks on the axis, each half a mirror of the other
        if {$k == 1} {
            set halves [llength $split]
            set axis [expr {$left + 0.5 + $halves * 0.7}]
            foreach net [list $p1@L $p1b@L $p2@L $p2b@L $ya@L $yb@L $a] index {0 1 2 3 4 5 6} {
                set localtrunk($net) [expr {$axis - 0.5 - $index * 0.7}]
            }
            foreach net [list $p1@R $p1b@R $p2@R $p2b@R $yb@R $ya@R $b] index {0 1 2 3 4 5 6} {
                set localtrunk($net) [expr {$axis + 0.5 + $index * 0.7}]
            }
            set left [expr {$axis + 0.5 + 7 * 0.7}]
        }
    }

    foreach row $placed {
        set y [draw_placed_row $row $y up]
        set y [expr {$y + $rowgap}]
    }

    # each split net joins its halves on a bridge track
    foreach net $bridges ybase $ybridge {
        if {$net eq ""} { continue }
        set xl $localtrunk($net@L)
        set xr $localtrunk($net@R)
        lappend tracks($net@L) [list $ybase $xl $xl]
        lappend tracks($net@R) [list $ybase $xr $xr]
        paint_box metal3 $xl [expr {$ybase - 0.2}] $xr [expr {$ybase + 0.2}]
    }
    return [expr {$y - $rowgap}]
}

# -----------------------------------------------------------------------------
# Input pair
# -----------------------------------------------------------------------------
# ABBA in two rows with a dummy at each end, all in one n-well on tail. The
# gates of both rows drop into one channel between them: the lower row uses
# the lower vgp and vgn tracks, the upper row the upper ones, and VSS tracks
# sit at both edges and between the two sets. The vgp tracks are joined on
# the left and the vgn tracks on the right, so the two nets mirror each other.

proc input_pair {x0 y0} {
    global tracks pitch wdrop wtrunk
    set lower [concat [list [pair_dummy dummy_0]] \
        [pattern_units {M1N M1P M1P M1N M1N M1P M1P M1N M1N M1P M1P M1N}] [list [pair_dummy dummy_1]]]
    set upper [concat [list [pair_dummy dummy_2]] \
        [pattern_units {M1P M1N M1N M1P M1P M1N M1N M1P M1P M1N M1N M1P}] [list [pair_dummy dummy_3]]]

    # lower row, gates up, its S/D tracks mirroring those of the upper row
    # with dp and dn exchanged
    set centres [row_centres $lower $x0]
    set placed_lower {}
    set placed_upper {}
    foreach unit $lower other $upper centre $centres {
        lappend placed_lower [list $unit $centre]
        lappend placed_upper [list $other $centre]
    }
    set lo [pack_channel {} lo {dp dn tail}]
    set base [expr {$y0 + 0.6 + [lindex $lo 1] * $pitch + 0.6}]
    set drops [place_row $placed_lower $base up]
    draw_channel $lo $y0 $drops lo

    # gate channel
    set gates {VSS vgp vgn VSS vgp vgn VSS}
    set ybase [expr {$base + [row_height $lower] + 0.6}]
    set ygate {}
    foreach net $gates {
        lappend ygate [expr {$ybase + 0.6 + [llength $ygate] * $pitch}]
    }
    set ubase [expr {[lindex $ygate end] + 0.4 + 0.6}]
    lappend drops {*}[place_row $placed_upper $ubase down]
    set xleft  [expr {$x0 - 0.8}]
    set xright [expr {[lindex $centres end] + [unit_halfwidth [lindex $upper end]] + 0.8}]
    foreach drop $drops {
        lassign $drop net x y side
        if {$net ne "vgp" && $net ne "vgn"} { continue }
        set lowerrow [expr {$y < [lindex $ygate 0]}]
        set slot [expr {($net eq "vgp" ? 1 : 2) + ($lowerrow ? 0 : 3)}]
        set y1 [lindex $ygate $slot]
        paint_box metal2 [expr {$x - $wdrop / 2}] $y [expr {$x + $wdrop / 2}] $y1
        via2 $x $y1
    }
    foreach slot {1 4} {
        set y [lindex $ygate $slot]
        paint_box metal3 [expr {$xleft - 0.2}] [expr {$y - 0.2}] [expr {$xright - 1.0}] [expr {$y + 0.2}]
        via2 $xleft $y
    }
    foreach slot {2 5} {
        set y [lindex $ygate $slot]
        paint_box metal3 [expr {$xleft + 1.0}] [expr {$y - 0.2}] [expr {$xright + 0.2}] [expr {$y + 0.2}]
        via2 $xright $y
    }
    paint_box metal2 [expr {$xleft - $wtrunk / 2}] [lindex $ygate 1] [expr {$xleft + $wtrunk / 2}] [lindex $ygate 4]
    paint_box metal2 [expr {$xright - $wtrunk / 2}] [lindex $ygate 2] [expr {$xright + $wtrunk / 2}] [lindex $ygate 5]
    port_label vgp metal2 $xleft [expr {([lindex $ygate 1] + [lindex $ygate 4]) / 2}]
    port_label vgn metal2 $xright [expr {([lindex $ygate 2] + [lindex $ygate 5]) / 2}]
    foreach slot {0 3 6} {
        lappend tracks(VSS) [list [lindex $ygate $slot] [expr {$xleft + 1.0}] [expr {$xright - 1.0}]]
    }

    # upper row, S/D above
    set hi [pack_channel {} hi {tail dp dn}]
    set top [expr {$ubase + [row_height $upper] + 0.6}]
    return [draw_channel $hi $top $drops hi]
}

# -----------------------------------------------------------------------------
# Trunks and ports
# -----------------------------------------------------------------------------
# Every net on more than one track gets a metal2 trunk left of the rows, and
# its tracks run out to it. A port is labelled on its trunk, or on its one
# track.

proc port_label {net layer x y} {
    box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um \
        [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $net c $layer
    port make
}

proc draw_trunks {xstart} {
    global tracks ports pitch wtrack wtrunk localtrunk
    set column 0
    foreach net [lsort [array names tracks]] {
        set list $tracks($net)
        if {[llength $list] > 1} {
            if {[info exists localtrunk($net)]} {
                set x $localtrunk($net)
            } else {
                set x [expr {$xstart - $column * $pitch}]
                incr column
            }
            set ylow 1e9
            set yhigh -1e9
            foreach track $list {
                lassign $track y xmin xmax
                paint_box metal3 [expr {min($x, $xmin) - 0.2}] [expr {$y - $wtrack / 2}] \
                    [expr {max($x, $xmax) + 0.2}] [expr {$y + $wtrack / 2}]
                via2 $x $y
                set ylow [expr {min($ylow, $y)}]
                set yhigh [expr {max($yhigh, $y)}]
            }
            paint_box metal2 [expr {$x - $wtrunk / 2}] $ylow [expr {$x + $wtrunk / 2}] $yhigh
            set name [lindex [split $net @] 0]
            if {[lsearch -exact $ports $name] >= 0} {
                port_label $name metal2 $x [expr {($ylow + $yhigh) / 2}]
            }
        } else {
            lassign [lindex $list 0] y xmin xmax
            set xmax [expr {max($xmax, $xmin + 0.6)}]
            paint_box metal3 [expr {$xmin - 0.2}] [expr {$y - $wtrack / 2}] [expr {$xmax + 0.2}] [expr {$y + $wtrack / 2}]
            if {[lsearch -exact $ports $net] >= 0} {
                port_label $net metal3 $xmin $y
            }
        }
    }
}

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# From the bottom: the input pair, the PMOS cascodes, the tail, the PMOS
# sources and switches, the NMOS cascodes and switches, the sinks, then the
# input chopper and the feedback chopper. The virtual grounds stay inside the
# pair, below every clocked row.

drc off
snap internal
units microns
load core

set x0 0.0
set y  0.0
set y [input_pair $x0 $y]
# Track orders of the stage-1 channels keep each P net and its N twin at equal
# distance from a rail or a gap, so that the pairs see the same wiring.
set y [draw_row [pattern_units {MPCP MPCN MPCP MPCN MPCN MPCP MPCN MPCP}] $x0 [expr {$y + $rowgap}] \
    {lo {dp fp gap fn dn}}]
foreach pattern {{MT MT MT MT MT MT} {MT MT MT MT MT MT}} {
    set y [draw_row [pattern_units $pattern] $x0 [expr {$y + $rowgap}]]
}
set y [draw_row [pattern_units {MSRP MSRN MCPP MCPN MCPN MCPP SPP1 SPN1 SPN2 SPP2}] \
    $x0 [expr {$y + $rowgap}] {lo {o1p qp up AVDD un qn o1n}}]
set y [draw_row [pattern_units {MCNP MCNN MCNN MCNP SNP1 SNN1 SNN2 SNP2 MPKFP MPKFN MPKP MRS MPKN}] \
    $x0 [expr {$y + $rowgap}] {lo {o1p sp fp VSS fn sn o1n}}]

# five sink units a side: the two rows are complements, so both sides
# centre on the same column
foreach pattern {{MSKP MSKN MSKP MSKN MSKP} {MSKN MSKP MSKN MSKP MSKN} {MSCN MSCP MSCP MSCN}} {
    set y [draw_row [pattern_units $pattern] $x0 [expr {$y + $rowgap}] {lo {fp VSS fn}}]
}

foreach {prefix pins} $choppers {
    set y [chopper_block $prefix $pins $x0 [expr {$y + $rowgap}]]
}

draw_trunks [expr {$x0 - 2.0}]

# every unit of stage 1 placed once, or LVS would find a device short
foreach device [array names nets] {
    set placed [expr {[info exists taken($device)] ? $taken($device) : 0}]
    if {$placed != [lindex $size($device) 3]} {
        error "$device has [lindex $size($device) 3] units but the patterns place $placed"
    }
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
puts "core: [box values] um"
gds write core
quit -noprompt
