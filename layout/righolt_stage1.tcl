# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/righolt_stage1.tcl

# transistor sizes: finger width, length, fingers (um), fingers to a unit;
# two fingers share each drain stripe, so the drains carry the schematic's ad
# and pd. The kit's generator puts the gate contacts of fingers under 0.26 um
# on alternate sides, so the switches are drawn one finger to a unit.
set mos_sizes {
    m1  12  1    8   2
    m2  12  1    8   2
    m3  12  1    8   2
    m4  12  1    8   2
    t1p 12  2    16  2
    t1n 12  2    16  2
    t2p 12  2    16  2
    t2n 12  2    16  2
    ss1 5   0.15 4   1
    ss2 5   0.15 4   1
    m5  15  0.5  32  2
    m6  15  0.5  32  2
}

# resistor segments: width, length (um); the kit's model adds a head
# resistance to every segment, so each segment is a device of its own in the
# schematic too
set res_sizes {
    rs1a 1.41  4.5
    rs1c 1.41  8.5
    rs1d 1.41  8.5
    rs1b 1.41  4.5
    rs2a 1.41  4.5
    rs2c 1.41  8.5
    rs2d 1.41  8.5
    rs2b 1.41  4.5
    ra1  0.35  17.5
    ra2  0.35  17.5
    rb1  0.35  17.5
    rb2  0.35  17.5
}

# connections: drain gate source, or the two ends of a resistor segment
set mos_nets {
    m1  {A FG1P S1P}
    m2  {B FG1N S1N}
    m3  {A FG2P S2P}
    m4  {B FG2N S2N}
    t1p {S1P VBN VSS}
    t1n {S1N VBN VSS}
    t2p {S2P VBN VSS}
    t2n {S2N VBN VSS}
    ss1 {RS1A FAST RS1B}
    ss2 {RS2A FAST RS2B}
    m5  {A Y VDD}
    m6  {B Y VDD}
}
set res_nets {
    rs1a {S1P RS1A}
    rs1c {RS1A RS1}
    rs1d {RS1 RS1B}
    rs1b {RS1B S1N}
    rs2a {S2P RS2A}
    rs2c {RS2A RS2}
    rs2d {RS2 RS2B}
    rs2b {RS2B S2N}
    ra1  {A RA}
    ra2  {RA Y}
    rb1  {B RB}
    rb2  {RB Y}
}

# arrays from bottom to top: kind, devices, rows; a resistor array lists its
# row in order, and the tail rows are the longest (54.7 um) and set the width
# of every ring
set arrays {
    tail   nfet {t1p t1n t2p t2n}                         4
    degen  res  {rs1a rs2a rs2c rs1c rs1d rs2d rs2b rs1b} 1
    switch nfet {ss1 ss2}                                 1
    input  nfet {m1 m2 m3 m4}                             2
    load   res  {ra1 rb1 rb2 ra2}                         1
    diode  pfet {m5 m6}                                   2
}

# metal3 columns outside the rings, outermost first; nets in one column must
# not overlap in height, and Y and VBN run on both sides
set left_columns  {{FG2P RS2A} {FG1P VBN RS1A} S2P {S1P Y} {A FAST}}
set right_columns {{FG2N RS2B} {FG1N VBN RS1B} S2N {S1N Y} B}
set ports {FG1P FG1N FG2P FG2N VBN FAST A B Y VDD VSS}

set unit_gap 0.6
set res_gap 1.0
set ring_width 0.5
set ring_margin 0.8
set row_gap 1.1
set track_width 0.3
set channel_pitch 0.7
set column_pitch 0.8
set column_width 0.4
set column_gap 1.0
set well_gap 1.5
set output [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/righolt_stage1.gds"}]

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc via1_at {x y} {
    box [on_grid [expr {$x - 0.13}]]um [on_grid [expr {$y - 0.13}]]um \
        [on_grid [expr {$x + 0.13}]]um [on_grid [expr {$y + 0.13}]]um
    sky130::via1_draw
}

proc via2_at {x y} {
    box [on_grid [expr {$x - 0.14}]]um [on_grid [expr {$y - 0.14}]]um \
        [on_grid [expr {$x + 0.14}]]um [on_grid [expr {$y + 0.14}]]um
    sky130::via2_draw
}

# unit devices are drawn by the PDK generators in cells of their own, because
# the generators always draw at the origin of the edit cell
proc unit_name {prefix w l} {
    return [string map {. p} "righolt_stage1_${prefix}_w${w}_l${l}"]
}

proc mos_cell {kind device side} {
    set w [dict get $::mos $device w]
    set l [dict get $::mos $device l]
    return [unit_name ${kind}_$side $w $l]_nf[dict get $::mos $device nf]
}

proc res_cell {device} {
    return [unit_name res [dict get $::res $device w] [dict get $::res $device l]]
}

proc draw_unit {name generator parameters} {
    if {$name in $::units} return
    load $name -silent
    box values 0 0 0 0
    set defaults [sky130::${generator}_defaults]
    sky130::${generator}_draw [dict merge $defaults $parameters]
    lappend ::units $name

    # a transistor with one gate contact is drawn off centre
    set gate [lindex [split $generator _] end-1]
    dict set ::offset $name 0
    if {$gate in {nfet pfet}} {
        select top cell
        select clear
        select area $gate
        lassign [select bbox] x1 y1 x2 y2
        dict set ::offset $name [expr {[magic::i2u [expr {$y1 + $y2}]] / 2.0}]
        select clear
    }
}

proc draw_units {} {
    set ::units {}
    foreach {name kind devices rows} $::arrays {
        foreach device $devices {
            if {$kind eq "res"} {
                set w [dict get $::res $device w]
                set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
                draw_unit [res_cell $device] $generator \
                    [list w $w l [dict get $::res $device l] guard 0]
                continue
            }
            foreach side {top bottom} {
                draw_unit [mos_cell $kind $device $side] sky130_fd_pr__${kind}_01v8 \
                    [list w [dict get $::mos $device w] l [dict get $::mos $device l] \
                        nf [dict get $::mos $device nf] guard 0 topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}]]
            }
        }
    }
}

proc place {cell x y} {
    set y [expr {$y - [dict get $::offset $cell]}]
    box position [on_grid $x]um [on_grid $y]um
    box size 0 0
    getcell $cell child 0 0
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# tap strip of diffusion, contacts, li and metal1
proc tap_strip {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        set a [expr {$x1 + 0.6}]
        set b [expr {$x2 - 0.6}]
        rect li $a [expr {$yc - 0.085}] $b [expr {$yc + 0.085}]
        rect $contact [expr {$a + 0.08}] [expr {$yc - 0.085}] [expr {$b - 0.08}] [expr {$yc + 0.085}]
        rect mcon [expr {$a + 0.08}] [expr {$yc - 0.085}] [expr {$b - 0.08}] [expr {$yc + 0.085}]
    } else {
        set a [expr {$y1 + 0.6}]
        set b [expr {$y2 - 0.6}]
        rect li [expr {$xc - 0.085}] $a [expr {$xc + 0.085}] $b
        rect $contact [expr {$xc - 0.085}] [expr {$a + 0.08}] [expr {$xc + 0.085}] [expr {$b - 0.08}]
        rect mcon [expr {$xc - 0.085}] [expr {$a + 0.08}] [expr {$xc + 0.085}] [expr {$b - 0.08}]
    }
}

proc ring {diffusion contact x1 y1 x2 y2} {
    set w $::ring_width
    tap_strip $diffusion $contact $x1 $y1 $x2 [expr {$y1 + $w}]
    tap_strip $diffusion $contact $x1 [expr {$y2 - $w}] $x2 $y2
    tap_strip $diffusion $contact $x1 $y1 [expr {$x1 + $w}] $y2
    tap_strip $diffusion $contact [expr {$x2 - $w}] $y1 $x2 $y2
}

# point-symmetric placement: slot k and slot N-1-k hold the same device
proc centroid_pattern {devices counts rows} {
    set total 0
    foreach device $devices {
        set n [dict get $counts $device]
        if {$n % 2} {error "$device has $n units, a common-centroid array needs an even number"}
        incr total $n
        dict set left $device [expr {$n / 2}]
    }
    if {$total % $rows} {error "$total units of $devices do not fill $rows rows"}
    set order [concat $devices [lreverse $devices]]
    set half {}
    set i 0
    while {[llength $half] < $total / 2} {
        set device [lindex $order [expr {$i % [llength $order]}]]
        if {[dict get $left $device] > 0} {
            lappend half $device
            dict incr left $device -1
        }
        incr i
    }
    set slots [concat $half [lreverse $half]]
    set columns [expr {$total / $rows}]
    set pattern {}
    for {set r 0} {$r < $rows} {incr r} {
        set row [lrange $slots [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]
        if {$r % 2 && $columns % 2 == 0} {
            set swapped {}
            foreach {a b} $row {lappend swapped $b $a}
            set row $swapped
        }
        lappend pattern $row
    }

    # every centroid after the swap in odd rows
    foreach device $devices {
        set x 0
        set y 0
        for {set r 0} {$r < $rows} {incr r} {
            set c 0
            foreach slot [lindex $pattern $r] {
                if {$slot eq $device} {
                    set x [expr {$x + 2 * $c - ($columns - 1)}]
                    set y [expr {$y + 2 * $r - ($rows - 1)}]
                }
                incr c
            }
        }
        if {$x != 0 || $y != 0} {error "$device is off centre in $pattern"}
    }
    return $pattern
}

# every resistor's segments of one length lie symmetric about the row's
# centre; segments rs1a to rs1d make up resistor rs1
proc check_res_row {row} {
    set last [expr {[llength $row] - 1}]
    set sums {}
    for {set k 0} {$k <= $last} {incr k} {
        set device [lindex $row $k]
        set key [string range $device 0 end-1],[dict get $::res $device l]
        dict incr sums $key [expr {2 * $k - $last}]
    }
    dict for {key sum} $sums {
        if {$sum != 0} {error "segments $key are off centre in $row"}
    }
}

# diffusion of one unit: fingers and the stripes between and beside them
proc unit_width {device} {
    set l [dict get $::mos $device l]
    set nf [dict get $::mos $device nf]
    return [expr {$nf * $l + ($nf + 1) * 0.29}]
}

proc mos_pitch {device} {
    return [expr {[unit_width $device] + $::unit_gap}]
}

proc row_width {row kind} {
    set width 0
    foreach device $row {
        if {$kind eq "res"} {
            set width [expr {$width + [dict get $::res $device w] + $::res_gap}]
        } else {
            set width [expr {$width + [mos_pitch $device]}]
        }
    }
    return $width
}

proc half_height {device} {
    return [expr {[dict get $::mos $device w] / 2.0 + 0.45}]
}

# net tracks span the routing columns; a net without columns runs to the ring
proc net_span {net} {
    set x1 [expr {-$::inner_half}]
    set x2 $::inner_half
    if {[dict exists $::left_x $net]} {set x1 [dict get $::left_x $net]}
    if {[dict exists $::right_x $net]} {set x2 [dict get $::right_x $net]}
    if {![dict exists $::left_x $net] && ![dict exists $::right_x $net]} {
        set x1 [expr {-$::ring_center}]
        set x2 $::ring_center
    }
    return [list [expr {$x1 - 0.2}] [expr {$x2 + 0.2}]]
}

proc net_track {net y} {
    lassign [net_span $net] x1 x2
    hwire m2 $x1 $x2 $y $::track_width
    if {[dict exists $::left_x $net]} {via2_at [dict get $::left_x $net] $y}
    if {[dict exists $::right_x $net]} {via2_at [dict get $::right_x $net] $y}
    if {![dict exists $::left_x $net] && ![dict exists $::right_x $net]} {
        via1_at [expr {-$::ring_center}] $y
        via1_at $::ring_center $y
    }
    dict lappend ::column_reach $net $y
}

proc channel_height {count} {
    return [expr {$count * $::channel_pitch + 0.5}]
}

# transistor array: rows from the bottom, gate channel below even rows and above odd ones
proc draw_mos_array {kind devices rows y0} {
    set counts {}
    foreach device $devices {dict set counts $device [dict get $::mos $device units]}
    set pattern [centroid_pattern $devices $counts $rows]
    set bulk [expr {$kind eq "pfet" ? "VDD" : "VSS"}]

    set y [expr {$y0 + $::ring_width + $::ring_margin}]
    for {set r 0} {$r < $rows} {incr r} {
        set row [lindex $pattern $r]
        set full [concat [lindex $row 0] $row [lindex $row end]]
        set gates {}
        set diffusion_nets {}
        set height 0
        set narrowest 1e9
        foreach device $row {
            lassign [dict get $::mos_nets $device] drain gate source
            if {$gate ni $gates} {lappend gates $gate}
            foreach net [list $drain $source] {
                if {$net ni $diffusion_nets} {lappend diffusion_nets $net}
            }
            set height [expr {max($height, [half_height $device])}]
            set narrowest [expr {min($narrowest, [dict get $::mos $device w])}]
        }
        set gates [lsort $gates]
        set channel [channel_height [llength $gates]]
        set below [expr {$r % 2 == 0}]

        if {$below} {
            set channel_y $y
            set yc [expr {$y + $channel + $height}]
        } else {
            set yc [expr {$y + $height}]
            set channel_y [expr {$yc + $height}]
        }
        foreach gate $gates {
            set i [lsearch $gates $gate]
            set ty [expr {$channel_y + 0.25 + ($i + 0.5) * $::channel_pitch}]
            if {!$below} {set ty [expr {$channel_y + $channel - 0.25 - ($i + 0.5) * $::channel_pitch}]}
            dict set gate_y $gate $ty
            net_track $gate $ty
        }

        set count [llength $diffusion_nets]
        set pitch 0.8
        if {$count > 1} {set pitch [expr {min(0.8, ($narrowest - 0.5) / ($count - 1))}]}
        if {$pitch < 0.6} {error "$count tracks do not fit over a $narrowest um finger"}
        foreach net $diffusion_nets {
            set i [lsearch $diffusion_nets $net]
            set ty [expr {$yc + ($i - ($count - 1) / 2.0) * $pitch}]
            dict set track_y $net $ty
            net_track $net $ty
        }

        set x [expr {-[row_width $full mos] / 2.0}]
        set last [expr {[llength $full] - 1}]
        for {set k 0} {$k <= $last} {incr k} {
            set device [lindex $full $k]
            set w [dict get $::mos $device w]
            set l [dict get $::mos $device l]
            set cx [expr {$x + [mos_pitch $device] / 2.0}]
            set dummy [expr {$k == 0 || $k == $last}]
            place [mos_cell $kind $device [expr {$below ? "bottom" : "top"}]] $cx $yc

            set diffusion_edge [expr {[unit_width $device] / 2.0}]
            if {$dummy} {
                set hh [expr {$w / 2.0 + 0.44}]
                set outer [expr {$k == 0 ? -$::inner_half : $::inner_half}]
                rect m1 [expr {$cx - $diffusion_edge}] [expr {$yc - $hh}] [expr {$cx + $diffusion_edge}] [expr {$yc + $hh}]
                hwire m1 $cx $outer $yc 0.6
            } else {
                lassign [dict get $::mos_nets $device] drain gate source
                # stripes alternate source, drain, source from the left
                set nf [dict get $::mos $device nf]
                for {set i 0} {$i <= $nf} {incr i} {
                    set sx [expr {$cx + ($i - $nf / 2.0) * ($l + 0.29)}]
                    if {$i % 2} {
                        via1_at $sx [dict get $track_y $drain]
                    } else {
                        via1_at $sx [dict get $track_y $source]
                    }
                }
                set bar [expr {$below ? $yc - $w / 2.0 - 0.25 : $yc + $w / 2.0 + 0.25}]

                # the generator leaves one gate pad per finger; join them on metal1,
                # over the height of both kinds' pads (nfet 0.16 to 0.39 um past the
                # diffusion, pfet 0.205 to 0.435) so that no notch is left
                if {$nf > 1} {
                    set reach [expr {($nf - 1) / 2.0 * ($l + 0.29)}]
                    set sign [expr {$below ? -1 : 1}]
                    rect m1 [expr {$cx - $reach}] [expr {$yc + $sign * ($w / 2.0 + 0.16)}] \
                        [expr {$cx + $reach}] [expr {$yc + $sign * ($w / 2.0 + 0.435)}]
                }
                set ty [dict get $gate_y $gate]
                vwire m1 $cx $bar [expr {$ty + ($below ? -0.13 : 0.13)}] 0.26
                via1_at $cx $ty
            }
            set x [expr {$x + [mos_pitch $device]}]
        }
        if {$below} {
            set y [expr {$yc + $height + $::row_gap}]
        } else {
            set y [expr {$channel_y + $channel + $::row_gap}]
        }

        # tap between rows, for latch-up spacing
        if {$r < $rows - 1} {
            set outer [expr {$::inner_half + $::ring_width}]
            set ym [expr {$y - $::row_gap / 2.0}]
            set half [expr {$::ring_width / 2.0}]
            if {$kind eq "pfet"} {
                tap_strip nsd nsc [expr {-$outer}] [expr {$ym - $half}] $outer [expr {$ym + $half}]
            } else {
                tap_strip psd psc [expr {-$outer}] [expr {$ym - $half}] $outer [expr {$ym + $half}]
            }
        }
    }
    return [expr {$y - $::row_gap + $::ring_margin + $::ring_width}]
}

# resistor array: segments in a row, joined above and below on metal2, by
# jumpers for nets that stay in the row and by net tracks for the others; each
# dummy copies the segment next to it
proc draw_res_array {row y0} {
    check_res_row $row
    set full [concat [lindex $row 0] $row [lindex $row end]]
    set last [expr {[llength $full] - 1}]
    set x [expr {-[row_width $full res] / 2.0}]
    set centers {}
    set longest 0
    foreach device $full {
        set pitch [expr {[dict get $::res $device w] + $::res_gap}]
        lappend centers [expr {$x + $pitch / 2.0}]
        set x [expr {$x + $pitch}]
        set longest [expr {max($longest, [dict get $::res $device l])}]
    }

    # ends alternate along each series chain, the first end of a chain below
    set side_of {}
    foreach device $row {
        lassign [dict get $::res_nets $device] start finish
        if {![dict exists $side_of $start] && ![dict exists $side_of $finish]} {
            dict set side_of $start bottom
        }
        if {[dict exists $side_of $start]} {
            set other [expr {[dict get $side_of $start] eq "bottom" ? "top" : "bottom"}]
            if {[dict exists $side_of $finish] && [dict get $side_of $finish] ne $other} {
                error "$device has both ends on one side"
            }
            dict set side_of $finish $other
        } else {
            dict set side_of $start [expr {[dict get $side_of $finish] eq "bottom" ? "top" : "bottom"}]
        }
    }

    # channel items: net tracks for nets with a column, jumpers for the rest
    set items {top {} bottom {}}
    set ends {}
    dict for {net side} $side_of {
        set positions {}
        for {set k 1} {$k < $last} {incr k} {
            if {$net in [dict get $::res_nets [lindex $full $k]]} {lappend positions $k}
        }
        dict set ends $net $positions
        if {[dict exists $::left_x $net] || [dict exists $::right_x $net]} {
            dict lappend items $side [list net [lindex $positions 0] $net]
        } else {
            dict lappend items $side [list jumper [lindex $positions 0] [lindex $positions end]]
        }
    }

    # tracks: one per net, jumpers share tracks where they do not overlap
    foreach side {bottom top} {
        set tracks {}
        set nets {}
        foreach item [lsort -index 1 -integer [dict get $items $side]] {
            if {[lindex $item 0] eq "net"} {
                set net [lindex $item 2]
                if {$net ni $nets} {lappend nets $net}
                continue
            }
            lassign $item kind a b
            set placed 0
            for {set t 0} {$t < [llength $tracks]} {incr t} {
                if {[lindex $tracks $t end 1] < $a} {
                    lset tracks $t [concat [lindex $tracks $t] [list [list $a $b]]]
                    set placed 1
                    break
                }
            }
            if {!$placed} {lappend tracks [list [list $a $b]]}
        }
        dict set layout $side [list $tracks [lsort $nets]]
    }

    set bottom_count [expr {[llength [lindex [dict get $layout bottom] 0]] + [llength [lindex [dict get $layout bottom] 1]]}]
    set top_count [expr {[llength [lindex [dict get $layout top] 0]] + [llength [lindex [dict get $layout top] 1]]}]
    set base [expr {$y0 + $::ring_width + $::ring_margin}]
    set half [expr {$longest / 2.0 + 2.08}]
    set yc [expr {$base + [channel_height $bottom_count] + $half}]

    foreach side {bottom top} {
        lassign [dict get $layout $side] tracks nets
        set sign [expr {$side eq "top" ? 1 : -1}]
        set start [expr {$yc + $sign * ($half + 0.25)}]
        set t 0
        set links {}
        foreach group $tracks {
            set ty [expr {$start + $sign * ($t + 0.5) * $::channel_pitch}]
            foreach jumper $group {
                lassign $jumper a b
                hwire m2 [expr {[lindex $centers $a] - 0.2}] [expr {[lindex $centers $b] + 0.2}] $ty $::track_width
                lappend links $a $ty $b $ty
            }
            incr t
        }
        foreach net $nets {
            set ty [expr {$start + $sign * ($t + 0.5) * $::channel_pitch}]
            net_track $net $ty
            foreach k [dict get $ends $net] {lappend links $k $ty}
            incr t
        }

        # metal1 from each segment's end contact to its track
        foreach {k ty} $links {
            set xj [lindex $centers $k]
            set pad [expr {[dict get $::res [lindex $full $k] l] / 2.0 + 1.5}]
            vwire m1 $xj [expr {$yc + $sign * $pad}] [expr {$ty + $sign * 0.13}] 0.26
            via1_at $xj $ty
        }
    }

    for {set k 0} {$k <= $last} {incr k} {
        set device [lindex $full $k]
        set cx [lindex $centers $k]
        place [res_cell $device] $cx $yc
        if {$k == 0 || $k == $last} {
            set length [dict get $::res $device l]
            set outer [expr {$k == 0 ? -$::inner_half : $::inner_half}]
            foreach sign {1 -1} {
                set y1 [expr {$yc + $sign * ($length / 2.0 + 0.6)}]
                set y2 [expr {$yc + $sign * ($length / 2.0 + 1.6)}]
                rect m1 [expr {min($cx, $outer)}] [expr {min($y1, $y2)}] [expr {max($cx, $outer)}] [expr {max($y1, $y2)}]
            }
        }
    }
    return [expr {$yc + $half + [channel_height $top_count] + $::ring_margin + $::ring_width}]
}

proc array_width {kind devices rows} {
    if {$kind eq "res"} {
        return [row_width [concat [lindex $devices 0] $devices [lindex $devices end]] res]
    }
    set counts {}
    foreach device $devices {dict set counts $device [dict get $::mos $device units]}
    set widest 0
    foreach row [centroid_pattern $devices $counts $rows] {
        set widest [expr {max($widest, [row_width [concat [lindex $row 0] $row [lindex $row end]] mos])}]
    }
    return $widest
}

proc draw_stage1 {} {
    foreach {device w l fingers nf} $::mos_sizes {
        if {$fingers % $nf} {error "$device has $fingers fingers, not whole units of $nf"}
        set units [expr {$fingers / $nf}]
        dict set ::mos $device [dict create w $w l $l nf $nf units $units]
    }
    foreach {device w l} $::res_sizes {
        dict set ::res $device [dict create w $w l $l]
    }

    set widest 0
    foreach {name kind devices rows} $::arrays {
        set widest [expr {max($widest, [array_width $kind $devices $rows])}]
    }
    set ::inner_half [expr {$widest / 2.0 + $::ring_margin}]
    set ::ring_center [expr {$::inner_half + $::ring_width / 2.0}]
    set outer [expr {$::inner_half + $::ring_width}]
    set ::left_x {}
    set ::right_x {}
    set ::column_reach {}
    set count [llength $::left_columns]
    for {set i 0} {$i < $count} {incr i} {
        set offset [expr {$outer + $::column_gap + ($count - 1 - $i) * $::column_pitch}]
        foreach net [lindex $::left_columns $i] {dict set ::left_x $net [expr {-$offset}]}
        foreach net [lindex $::right_columns $i] {dict set ::right_x $net $offset}
    }

    draw_units
    load righolt_stage1 -silent
    box values 0 0 0 0

    set y 0
    set previous ""
    foreach {name kind devices rows} $::arrays {
        if {$kind eq "pfet" && $previous ne "pfet"} {set y [expr {$y + $::well_gap}]}
        if {$kind eq "res"} {
            set top [draw_res_array $devices $y]
        } else {
            set top [draw_mos_array $kind $devices $rows $y]
        }
        if {$kind eq "pfet"} {
            ring nsd nsc [expr {-$outer}] $y $outer $top
            rect nwell [expr {-$outer - 0.2}] [expr {$y - 0.2}] [expr {$outer + 0.2}] [expr {$top + 0.2}]
            set vdd_y [expr {$top - $::ring_width / 2.0}]
        } else {
            ring psd psc [expr {-$outer}] $y $outer $top
            if {$previous eq ""} {set vss_y [expr {$y + $::ring_width / 2.0}]}
        }
        set previous $kind
        set y $top
    }

    # routing columns on metal3
    set spans {}
    dict for {net reach} $::column_reach {
        set y1 [expr {[tcl::mathfunc::min {*}$reach] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$reach] + 0.3}]
        foreach side {left_x right_x} {
            if {![dict exists [set ::$side] $net]} continue
            set x [dict get [set ::$side] $net]
            if {[dict exists $spans $x]} {
                foreach {other b1 b2} [dict get $spans $x] {
                    if {$y1 < $b2 + 0.3 && $b1 < $y2 + 0.3} {error "$net and $other overlap in one column"}
                }
            }
            dict lappend spans $x $net $y1 $y2
            vwire m3 $x $y1 $y2 $::column_width
        }
        dict set ::column_bottom $net $y1
    }

    # port labels
    set index 1
    foreach net $::ports {
        if {$net eq "VDD"} {
            box -1um [on_grid [expr {$vdd_y - 0.2}]]um 1um [on_grid [expr {$vdd_y + 0.2}]]um
            label $net c m1
        } elseif {$net eq "VSS"} {
            box -1um [on_grid [expr {$vss_y - 0.2}]]um 1um [on_grid [expr {$vss_y + 0.2}]]um
            label $net c m1
        } else {
            set x [expr {[dict exists $::left_x $net] ? [dict get $::left_x $net] : [dict get $::right_x $net]}]
            set yb [dict get $::column_bottom $net]
            box [on_grid [expr {$x - 0.2}]]um [on_grid $yb]um [on_grid [expr {$x + 0.2}]]um [on_grid [expr {$yb + 0.4}]]um
            label $net c m3
        }
        port make $index
        incr index
    }

    select top cell
    file mkdir [file dirname $::output]
    gds write $::output
    if {[feedback count] > 0} {error "[feedback count] problems in the GDS output"}
}

if {[catch draw_stage1 message]} {
    puts stderr "layout failed: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
