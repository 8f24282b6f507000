# =============================================================================
# ring.tcl  Magic layout of the four-stage ring oscillator
# =============================================================================
#
# Each row of devices sits in its own tap ring. Sources and drains drop on
# first metal to horizontal second-metal tracks in the channel below the row,
# gates rise to tracks in the channel above it. A net found in more than one
# channel is joined by a third-metal column at its own x, which the stage and
# the band cell share, so the band cell's columns run straight up into stage 1.

# -----------------------------------------------------------------------------
# Sizes (um)
# -----------------------------------------------------------------------------

# Input pair, left half from the row's end inward, one line a unit. The right
# half mirrors it, so the two devices on each tail share one centroid.
#               tail  side  w     nf  l
set pair_half {
                {t    a     2.25  2   0.3}
                {t    b     2.25  2   0.3}
                {t_2  b     2.7   2   0.3}
                {t_2  a     2.7   2   0.3}
                {t_1  a     2.7   1   0.3}
                {t_1  b     2.7   1   0.3}
                {t_0  b     1.35  1   0.3}
                {t_0  a     1.35  1   0.3}
}

# Tail, from the row's ends inward
#               gate  drain  w    nf  l    units
set tail_units {
                {vbn2  t_2   7.2  2   0.5  2}
                {vbn1  t_1   7.2  1   0.5  2}
                {vbnr  t     6    2   0.5  2}
                {vbn0  t_0   7.2  1   0.5  1}
}

# Regulated bias copy of the band cell, after the finger switches of its row
#            type  source  gate  drain  w    nf  l     units
set replica {
             {pfet  vdd     vbp   rc     2.4  1   0.15  4}
             {pfet  vdd     rc    ra     0.84 1   0.15  1}
             {pfet  vdd     vbp   vbnr   0.84 1   0.15  1}
             {nfet  vss     vbnr  rc     4.8  4   0.5   1}
             {nfet  vss     ra    ra     1    1   0.5   1}
             {nfet  vss     ra    vbnr   1    1   0.5   1}
}

# -----------------------------------------------------------------------------
# Drawing primitives (um)
# -----------------------------------------------------------------------------

proc on_grid {v} { return [expr {round($v / 0.005) * 0.005}] }

proc draw {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc drop_via1 {x y} {
    draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    draw m1   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    draw m2   [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc drop_via2 {x y} {
    draw via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    draw m2   [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    draw m3   [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

# -----------------------------------------------------------------------------
# Kit devices, one cell for each size
# -----------------------------------------------------------------------------

set devices [dict create]

proc kit_device {type w l nf} {
    global devices current_cell
    set key "$type $w $l $nf"
    if {$nf > 1 && $l < 0.3} {
        # the generator staggers the gate contacts below 0.3 um, into the strips
        error "$type $w/$l with $nf fingers: draw units of one finger below L = 0.3 um"
    }
    if {![dict exists $devices $key]} {
        load devlib
        box 0 0 0 0
        set name "d[dict size $devices]"
        magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf \
            guard 0 topc 1 botc 0
        dict set devices $key [instance list celldef $name]
        load $current_cell
    }
    return [dict get $devices $key]
}

# -----------------------------------------------------------------------------
# Rows, channels and columns
# -----------------------------------------------------------------------------

set pitch_track 0.46
set width_track 0.28

# Per cell: stubs {channel net x y}, the nets of each channel, extra lanes
proc cell_begin {name} {
    global stubs chan_nets chan_side lanes current_cell
    set current_cell $name
    load $name
    set stubs {}
    set chan_nets [dict create]
    set chan_side [dict create]
    set lanes {}
}

proc channel_y {chan net} {
    global chan_nets chan_side chan_base pitch_track
    set index -1
    foreach entry [dict get $chan_nets $chan] {
        incr index
        if {[lsearch -exact [split $entry /] $net] >= 0} break
    }
    if {[lsearch -exact [split $entry /] $net] < 0} { error "net $net not in channel $chan" }
    return [expr {[dict get $chan_base $chan] + [dict get $chan_side $chan] * $index * $pitch_track}]
}

# A row of units {left gate right w nf l} drawn left to right, centred on xc,
# with a shorted dummy at each end. Strips of a unit alternate left, right.
proc draw_row {name type y0 xc units sd_nets gate_nets} {
    global stubs chan_nets chan_side chan_base
    if {$type eq "nfet"} {
        set rail vss; set off 0.155; set padgap 0.16
    } else {
        set rail vdd; set off 0.18;  set padgap 0.205
    }
    set first [lindex $units 0]
    set last  [lindex $units end]
    set units [concat [list [list $rail $rail $rail [lindex $first 3] 1 [lindex $first 5] dummy]] \
                   $units [list [list $rail $rail $rail [lindex $last 3] 1 [lindex $last 5] dummy]]]

    # widths and the row's top
    set gap 0.40
    set total [expr {-$gap}]
    set wmax 0
    foreach unit $units {
        lassign $unit left gate right w nf l
        set total [expr {$total + $nf * ($l + 0.29) + 0.29 + $gap}]
        if {$w > $wmax} { set wmax $w }
    }
    set padtop [expr {$y0 + $wmax + $padgap + 0.23}]

    # devices
    set x [expr {$xc - $total / 2.0}]
    set xmin $x
    foreach unit $units {
        lassign $unit left gate right w nf l kind
        set pitch [expr {$l + 0.29}]
        set half  [expr {$nf * $pitch / 2.0 + 0.145}]
        set cx [expr {$x + $half}]
        set cy [expr {$y0 + $w / 2.0 + $off}]
        set cell [kit_device $type $w $l $nf]
        box [on_grid $cx]um [on_grid $cy]um [on_grid $cx]um [on_grid $cy]um
        getcell $cell child 0 0
        set top [expr {$y0 + $w}]
        set pad0 [expr {$top + $padgap}]
        set padhalf [expr {max(0.145, ($l - 0.04) / 2.0)}]
        set xs0 [expr {$cx - $nf * $pitch / 2.0}]
        if {$kind eq "dummy"} {
            draw m1 [expr {$xs0 - 0.115}] $y0 [expr {$xs0 + $nf * $pitch + 0.115}] [expr {$pad0 + 0.23}]
            lappend stubs [list $name.sd $rail $xs0 [expr {$y0 + 0.2}]]
        } else {
            for {set i 0} {$i <= $nf} {incr i} {
                set net [expr {$i % 2 ? $right : $left}]
                lappend stubs [list $name.sd $net [expr {$xs0 + $i * $pitch}] [expr {$y0 + 0.2}]]
            }
            if {$nf > 1} {
                draw m1 [expr {$xs0 + $pitch / 2.0 - $padhalf}] $pad0 \
                    [expr {$xs0 + ($nf - 0.5) * $pitch + $padhalf}] [expr {$pad0 + 0.23}]
            }
            if {$gate ne $right && !($gate eq $left && $nf == 1)} {
                lappend stubs [list $name.g $gate $cx [expr {$pad0 + 0.05}]]
            } elseif {$nf == 1 && $gate eq $right} {
                # diode: gate pad to drain strip in first metal
                draw m1 [expr {$cx + 0.04}] [expr {$top - 0.1}] [expr {$cx + $pitch / 2.0 + 0.115}] [expr {$pad0 + 0.23}]
            } elseif {$nf == 1} {
                draw m1 [expr {$cx - $pitch / 2.0 - 0.115}] [expr {$top - 0.1}] [expr {$cx - 0.04}] [expr {$pad0 + 0.23}]
            } else {
                for {set i 1} {$i <= $nf} {incr i 2} {
                    set xs [expr {$xs0 + $i * $pitch}]
                    draw m1 [expr {$xs - 0.115}] [expr {$top - 0.1}] [expr {$xs + 0.115}] [expr {$pad0 + 0.23}]
                }
            }
        }
        set x [expr {$x + 2 * $half + $gap}]
    }
    set xmax [expr {$x - $gap}]

    # tap ring, tied to the rail in the channel below
    set rx0 [expr {$xmin - 1.2 - 0.17}]
    set rx1 [expr {$xmax + 1.2 + 0.17}]
    set ry0 [expr {$y0 - 0.6 - 0.17}]
    set ry1 [expr {$padtop + 0.5 + 0.17}]
    global width
    if {$rx0 < 0.3 || $rx1 > $width - 0.3} {
        error [format "row %s is %.2f um wide, too wide for the cell" $name [expr {$rx1 - $rx0}]]
    }
    tap_ring $type $rx0 $ry0 $rx1 $ry1
    foreach tx [list [expr {$rx0 + 0.7}] [expr {$rx1 - 0.7}]] {
        draw mcon [expr {$tx - 0.085}] [expr {$ry0}] [expr {$tx + 0.085}] [expr {$ry0 + 0.17}]
        lappend stubs [list $name.sd $rail $tx [expr {$ry0 + 0.23}]]
    }

    # channels
    dict set chan_nets $name.sd $sd_nets
    dict set chan_side $name.sd -1
    dict set chan_base $name.sd [expr {$ry0 - 0.6}]
    dict set chan_nets $name.g $gate_nets
    dict set chan_side $name.g 1
    dict set chan_base $name.g [expr {$ry1 + 0.6}]
    return [list $rx0 $ry0 $rx1 $ry1]
}

proc tap_ring {type x0 y0 x1 y1} {
    if {$type eq "nfet"} {
        set diff psd; set cont psc
    } else {
        global width
        set diff nsd; set cont nsc
        # wells run to the cell's sides, so abutted stages share one well
        draw nwell 0 [expr {$y0 - 0.2}] $width [expr {$y1 + 0.2}]
    }
    set t 0.17
    foreach {ax0 ay0 ax1 ay1} [list $x0 $y0 $x1 [expr {$y0 + $t}]  $x0 [expr {$y1 - $t}] $x1 $y1 \
                                  $x0 $y0 [expr {$x0 + $t}] $y1  [expr {$x1 - $t}] $y0 $x1 $y1] {
        draw $diff $ax0 $ay0 $ax1 $ay1
        draw li $ax0 $ay0 $ax1 $ay1
    }
    set e 0.48
    draw $cont [expr {$x0 + $e}] $y0 [expr {$x1 - $e}] [expr {$y0 + $t}]
    draw $cont [expr {$x0 + $e}] [expr {$y1 - $t}] [expr {$x1 - $e}] $y1
    draw $cont $x0 [expr {$y0 + $e}] [expr {$x0 + $t}] [expr {$y1 - $e}]
    draw $cont [expr {$x1 - $t}] [expr {$y0 + $e}] $x1 [expr {$y1 - $e}]
}

# Height of a channel below (sd) or above (g) a ring
proc channel_height {n} {
    global pitch_track
    return [expr {0.6 + ($n - 1) * $pitch_track + 0.14 + 0.3}]
}

# Stubs, tracks and columns of the current cell. Nets in full_nets span
# 0..width; lanes are extra {net y x1 x2} pieces.
proc cell_end {width full_nets} {
    global stubs chan_nets colx lanes width_track
    set tracks [dict create]
    foreach stub $stubs {
        lassign $stub chan net x y
        set ty [channel_y $chan $net]
        if {$y > $ty} {
            draw m1 [expr {$x - 0.13}] [expr {$ty - 0.18}] [expr {$x + 0.13}] $y
        } else {
            draw m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$ty + 0.18}]
        }
        drop_via1 $x $ty
        dict lappend tracks "$chan $net" $x
    }

    # every net's tracks, by y
    set net_ys [dict create]
    dict for {chan nets} $chan_nets {
        foreach net [split [join $nets /] /] {
            if {[string match x* $net]} continue
            dict lappend net_ys $net [channel_y $chan $net]
        }
    }
    foreach lane $lanes {
        lassign $lane net y x1 x2
        dict lappend net_ys $net $y
    }
    dict for {net ys} $net_ys {
        if {[llength $ys] > 1 && ![dict exists $colx $net]} {
            dict set colx $net [spare_column $net]
        }
    }

    # tracks
    dict for {chan nets} $chan_nets {
        foreach net [split [join $nets /] /] {
            if {[string match x* $net]} continue
            set y [channel_y $chan $net]
            set xs {}
            if {[dict exists $tracks "$chan $net"]} { set xs [dict get $tracks "$chan $net"] }
            if {[llength [dict get $net_ys $net]] > 1 || [dict exists $colx $net]} {
                lappend xs [dict get $colx $net]
            }
            if {[lsearch -exact $full_nets $net] >= 0} {
                set x1 0; set x2 $width
            } else {
                set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
                set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.19}]
            }
            draw m2 $x1 [expr {$y - $width_track / 2}] $x2 [expr {$y + $width_track / 2}]
        }
    }
    foreach lane $lanes {
        lassign $lane net y x1 x2
        draw m2 $x1 [expr {$y - $width_track / 2}] $x2 [expr {$y + $width_track / 2}]
    }

    # columns
    dict for {net ys} $net_ys {
        if {[llength $ys] < 2 && ![dict exists $colx $net]} continue
        set x [dict get $colx $net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        if {$y2 - $y1 < 0.3} {
            # one via alone is under the third-metal minimum area
            set y1 [expr {$y1 - 0.15}]; set y2 [expr {$y2 + 0.15}]
        }
        draw m3 [expr {$x - 0.19}] [expr {$y1 - 0.19}] [expr {$x + 0.19}] [expr {$y2 + 0.19}]
        foreach y $ys { drop_via2 $x $y }
    }
    return $net_ys
}

# -----------------------------------------------------------------------------
# Stage: pair, tail, loads and band fingers of one delay cell
# -----------------------------------------------------------------------------

# Inputs a (gate of the on side) and b enter on lanes xa and xb at the left
# edge; op and on leave on the same lanes at the right edge, so abutted stages
# join. fbp and fbn carry the last stage's outputs back to the first. Channel
# names starting with x hold no wire of their own: spacers keep the two sides
# of a differential signal a track apart, since their coupling counts twice.
# Nets joined by a slash share a track, the p side left of the centre and the
# n side right of it. Where both sides spread over the whole row, op lies
# nearest the pair and on nearest the loads, so their stubs are equally long.

# The n side of every row is the mirror of its p side, strips included, so
# op and on see the same wiring.
proc with_mirror {units} {
    set mirror {}
    foreach unit [lreverse $units] {
        lassign $unit left gate right
        lappend mirror [string map {op on on op gp gn gn gp} [lreplace $unit 0 2 $right $gate $left]]
    }
    return [concat $units $mirror]
}

# Tail units of each device split between the two halves of the row, an odd
# one at the centre
proc tail_row {} {
    global tail_units
    set left {}; set centre {}
    foreach device $tail_units {
        lassign $device gate drain w nf l count
        set unit [list vss $gate $drain $w $nf $l]
        for {set i 0} {$i < $count / 2} {incr i} { lappend left $unit }
        if {$count % 2} { lappend centre $unit }
    }
    return [concat $left $centre [lreverse $left]]
}

# Pair units of the left half with the drain inward, and their mirror
proc pair_row {} {
    global pair_half
    set left {}
    foreach unit $pair_half {
        lassign $unit tail side w nf l
        set drain [expr {$side eq "a" ? "on" : "op"}]
        lappend left [list $tail $side $drain $w $nf $l]
    }
    set right {}
    foreach unit [lreverse $left] {
        lassign $unit source gate drain
        lappend right [lreplace $unit 0 2 $drain $gate $source]
    }
    return [concat $left $right]
}

proc stage {width} {
    global colx lanes pair_half tail_units
    cell_begin stage
    set xc [expr {$width / 2.0}]
    set y 0

    # tail nodes of the pair
    set tails {}
    foreach unit $pair_half {
        if {[lindex $unit 0] ni $tails} { lappend tails [lindex $unit 0] }
    }

    # tail: vss sources outside
    set sd [list {*}$tails vss]; set g {vbnr vbn0 vbn1 vbn2}
    set y [expr {$y + [channel_height [llength $sd]] + 0.77}]
    set r [draw_row tail nfet $y $xc [tail_row] $sd $g]
    set y [expr {[lindex $r 3] + [channel_height [llength $g]]}]

    # input pair
    set sd [list op x1 on x2 x3 {*}$tails vss]; set g {a x1 b x2 fbp x3 xa x4 xb x5 fbn x6}
    set y [expr {$y + [channel_height [llength $sd]] + 0.77}]
    set r [draw_row pair nfet $y $xc [pair_row] $sd $g]
    global lane_a lane_b track_fbp track_fbn
    set ya [channel_y pair.g xa]; set yb [channel_y pair.g xb]
    set lane_a $ya; set lane_b $yb
    set track_fbp [channel_y pair.g fbp]; set track_fbn [channel_y pair.g fbn]
    lappend lanes [list a $ya 0 [expr {[dict get $colx a] + 0.19}]]
    lappend lanes [list b $yb 0 [expr {[dict get $colx b] + 0.19}]]
    lappend lanes [list op $ya [expr {[dict get $colx op] - 0.19}] $width]
    lappend lanes [list on $yb [expr {[dict get $colx on] - 0.19}] $width]
    set y [expr {[lindex $r 3] + [channel_height [llength $g]]}]

    # nmos halves of the finger gates
    set sd {op/on gp0/gn0 gp1/gn1 gp2/gn2 vss}; set g {band0 band1 band2}
    set y [expr {$y + [channel_height [llength $sd]] + 0.77}]
    set r [draw_row gates nfet $y $xc [with_mirror {
        {op band2 gp2 2.52 1 0.15} {op band1 gp1 1.26 1 0.15} {op band0 gp0 0.63 1 0.15}}] $sd $g]
    set y [expr {[lindex $r 3] + [channel_height [llength $g]]}]

    # pmos halves and pull-ups of the finger gates, beside the band 1 and 2 fingers
    set sd {op/on gp0/gn0 gp1/gn1 gp2/gn2 vdd}
    set g {gp1/gn1 gp2/gn2 vbp1 vbp2 band0 band1 band2 bandb0 bandb1 bandb2}
    set y [expr {$y + [channel_height [llength $sd]] + 1.0}]
    set r [draw_row switches pfet $y $xc [with_mirror {
        {vdd vbp2 op 3.6 1 0.15} {vdd gp2 op 3.6 1 0.15} {vdd vbp2 op 3.6 1 0.15} {vdd gp2 op 3.6 1 0.15}
        {vdd vbp1 op 3.6 1 0.15} {vdd gp1 op 3.6 1 0.15}
        {op bandb2 gp2 2.52 1 0.15} {op bandb1 gp1 1.26 1 0.15} {op bandb0 gp0 0.63 1 0.15}
        {vdd band0 gp0 0.42 1 0.15} {vdd band1 gp1 0.42 1 0.15} {vdd band2 gp2 0.42 1 0.15}}] $sd $g]
    set y [expr {[lindex $r 3] + [channel_height [llength $g]]}]

    # loads: diode (D) and vbp device (C) of each side in four units, on one
    # centroid, with the band 0 fingers outside
    set sd {on x1 op x2 vdd}; set g {gp0/gn0 vbp vbp0}
    set y [expr {$y + [channel_height [llength $sd]] + 1.0}]
    set DP {vdd op op 1.5 1 0.15}; set CP {vdd vbp op 1.5 1 0.15}
    set DN {on on vdd 1.5 1 0.15}; set CN {on vbp vdd 1.5 1 0.15}
    set units [with_mirror [list \
        {vdd vbp0 op 0.9 1 0.15} {op vbp0 vdd 0.9 1 0.15} {vdd gp0 op 0.9 1 0.15} {op gp0 vdd 0.9 1 0.15} \
        $DP $CP $CN $DN $DN $CN $CP $DP]]
    set r [draw_row loads pfet $y $xc $units $sd $g]
    set y [expr {[lindex $r 3] + [channel_height [llength $g]]}]

    set ys [cell_end $width {vss vdd vbnr vbn0 vbn1 vbn2 band0 band1 band2 bandb0 bandb1 bandb2 vbp vbp0 vbp1 vbp2 fbp fbn}]
    return [list $y $ys]
}

# -----------------------------------------------------------------------------
# Band cell: inverters, finger switches and the vbnr replica
# -----------------------------------------------------------------------------

# Nets of units not yet on a row's channels, in order
proc add_nets {sd_name g_name units} {
    upvar $sd_name sd $g_name g
    foreach unit $units {
        lassign $unit left gate right w nf
        foreach net [list $left $right] {
            if {$net ni $sd} { lappend sd $net }
        }
        set tied [expr {$gate eq $right || ($gate eq $left && $nf == 1)}]
        if {!$tied && $gate ni $g} { lappend g $gate }
    }
}

proc bandcell {width} {
    global replica
    cell_begin band
    set xc [expr {$width / 2.0}]
    set nets {vss vdd vbnr vbp bandb0 bandb1 bandb2 vbn0 vbn1 vbn2 vbp0 vbp1 vbp2}
    set y 0

    # bias copy, split by type
    set copy [dict create nfet {} pfet {}]
    foreach device $replica {
        lassign $device type source gate drain w nf l count
        for {set i 0} {$i < $count} {incr i} {
            dict lappend copy $type [list $source $gate $drain $w $nf $l]
        }
    }

    set units {}
    foreach k {0 1 2} {
        lappend units [list bandb$k band$k vss 0.42 1 0.15] [list vbnr band$k vbn$k 1.68 1 0.15] \
            [list vbn$k bandb$k vss 0.42 1 0.15] [list vbp band$k vbp$k 1.68 1 0.15]
    }
    lappend units {*}[dict get $copy nfet]
    set sd [lsearch -all -inline -not -exact $nets vdd]; set g {band0 band1 band2 bandb0 bandb1 bandb2}
    add_nets sd g $units
    set y [expr {$y + [channel_height [llength $sd]] + 0.77}]
    set r [draw_row bandn nfet $y $xc $units $sd $g]
    set y [expr {[lindex $r 3] + [channel_height [llength $g]]}]

    set units {}
    foreach k {0 1 2} {
        lappend units [list bandb$k band$k vdd 0.84 1 0.15] [list vbnr bandb$k vbn$k 1.68 1 0.15] \
            [list vbp bandb$k vbp$k 1.68 1 0.15] [list vbp$k band$k vdd 0.42 1 0.15]
    }
    lappend units {*}[dict get $copy pfet]
    set sd [lsearch -all -inline -not -exact $nets vss]; set g {band0 band1 band2 bandb0 bandb1 bandb2}
    add_nets sd g $units
    set y [expr {$y + [channel_height [llength $sd]] + 1.0}]
    set r [draw_row bandp pfet $y $xc $units $sd $g]
    set y [expr {[lindex $r 3] + [channel_height [llength $g]]}]

    set ys [cell_end $width {}]
    return [list $y $ys]
}

# -----------------------------------------------------------------------------
# Column places, shared by the stage and the band cell
# -----------------------------------------------------------------------------

set width 33.0
set colx [dict create]
set x 0.8
foreach net {a b vss vdd vbnr vbn0 vbn1 vbn2 band0 band1 band2} {
    dict set colx $net $x
    set x [expr {$x + 0.8}]
}
set x [expr {$width - 0.8}]
foreach net {bandb0 bandb1 bandb2 vbp vbp0 vbp1 vbp2} {
    dict set colx $net $x
    set x [expr {$x - 0.8}]
}
set x [expr {$width / 2.0 - 3.6}]
foreach net {gp2 gp1 gp0 op t on gn0 gn1 gn2} {
    dict set colx $net $x
    set x [expr {$x + 0.8}]
}

# Spare places between the groups, for nets that only one cell uses
set spare_x {}
for {set x [expr {[dict get $colx band2] + 0.8}]} {$x < [dict get $colx gp2] - 0.7} {set x [expr {$x + 0.8}]} { lappend spare_x $x }
for {set x [expr {[dict get $colx gn2] + 0.8}]} {$x < [dict get $colx vbp2] - 0.7} {set x [expr {$x + 0.8}]} {
    lappend spare_x $x
}

proc spare_column {net} {
    global spare_x
    if {![llength $spare_x]} { error "no column place left for $net" }
    set spare_x [lassign $spare_x x]
    return $x
}

# -----------------------------------------------------------------------------
# Top: four stages in a line, band cell below stage 1
# -----------------------------------------------------------------------------

lassign [stage $width] stage_height stage_ys
lassign [bandcell $width] band_height band_ys

load ring
set band_y [expr {-$band_height - 1.0}]
box 0um [on_grid $band_y]um 0um [on_grid $band_y]um
getcell band child 0 0
for {set k 0} {$k < 4} {incr k} {
    box [on_grid [expr {$k * $width}]]um 0um [on_grid [expr {$k * $width}]]um 0um
    getcell stage child 0 0
}

# band nets up into stage 1
dict for {net ys} $band_ys {
    if {![dict exists $stage_ys $net]} continue
    set x [dict get $colx $net]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + $band_y}]
    set y2 [tcl::mathfunc::min {*}[dict get $stage_ys $net]]
    draw m3 [expr {$x - 0.19}] [expr {$y1 - 0.19}] [expr {$x + 0.19}] [expr {$y2 + 0.19}]
}

# crossed pair: op4 and on4 go to fbp and fbn at the right end, and come back
# to b1 and a1 at the left end. With fbp and fbn outside the lanes, both
# sides climb the same height and run the same length of second metal.
proc draw_link {x y1 y2 x0} {
    foreach y [list $y1 $y2] {
        draw m2 [expr {min($x, $x0) - 0.19}] [expr {$y - 0.14}] [expr {max($x, $x0) + 0.19}] [expr {$y + 0.14}]
        drop_via2 $x $y
    }
    draw m3 [expr {$x - 0.19}] [expr {min($y1, $y2) - 0.19}] [expr {$x + 0.19}] [expr {max($y1, $y2) + 0.19}]
}
set right [expr {4 * $width}]
draw_link [expr {$right + 1.0}] $lane_a $track_fbp $right
draw_link [expr {$right + 1.8}] $lane_b $track_fbn $right
draw_link -1.8 $track_fbp $lane_b 0
draw_link -1.0 $track_fbn $lane_a 0

# ports
proc draw_port {name layer x y} {
    draw $layer [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    label $name c $layer
    port make
}
draw_port outp m2 [expr {$right + 0.5}] $lane_a
draw_port outn m2 [expr {$right + 0.5}] $lane_b
foreach net {vdd vss vbp band0 band1 band2} {
    draw_port $net m3 [dict get $colx $net] [expr {$band_y + [tcl::mathfunc::max {*}[dict get $band_ys $net]]}]
}
draw_port vbn m2 -3.0 [expr {$band_y + 1.0}]

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
writeall force
gds write ring.gds
quit -noprompt
