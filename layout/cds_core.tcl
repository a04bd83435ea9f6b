# CDS core layout

# Trim string: unit length, the unit count at each tap from code 0 up,
# and the units in the whole string
set unit_length 0.56
set tap_units {60 62 64 66 69 71 74 77 80 83 86 90 94 99 104 109}
set total_units 109

set root [pwd]
set out [file join $root build layout]
file mkdir $out
foreach old [glob -nocomplain -directory $out *.mag *.gds] {
    file delete $old
}
cd $out
drc off
snap internal
tech unlock *

# Geometry helpers, all in microns

proc um {value} {
    return [format %.3fum $value]
}

proc range {first last} {
    set values {}
    for {set value $first} {$value <= $last} {incr value} {
        lappend values $value
    }
    return $values
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# horizontal and vertical wires of a given width
proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# one contact centred at x y, with the kit's enclosures
proc contact {kind x y} {
    set size [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18} $kind]
    set half [expr {$size / 2.0}]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
    if {$kind eq "mcon"} {
        rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# contacts from one routing layer up to another
proc stack {from to x y} {
    set layers {li m1 m2 m3 m4 m5}
    set cuts {mcon via1 via2 via3 via4}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    for {set index $first} {$index < $last} {incr index} {
        contact [lindex $cuts $index] $x $y
        set layer [lindex $layers [expr {$index + 1}]]
        if {$index + 1 < $last && $layer in {m3 m4}} {
            rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

# Device cells from the kit's generators

# draw a device into its own cell and read back its contacts
proc generate {cell generator parameters} {
    global devices
    if {[info exists devices($cell)]} {
        return $devices($cell)
    }
    load $cell -silent
    box 0 0 0 0
    set values [sky130::${generator}_defaults]
    foreach {key value} $parameters {
        dict set values $key $value
    }
    sky130::${generator}_draw $values
    save $cell
    set devices($cell) [read_cell $cell.mag]
    return $devices($cell)
}

# rectangles of each layer in a saved cell, in microns
proc read_cell {path} {
    set handle [open $path r]
    set layer {}
    set shapes [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    return $shapes
}

# place a cell with its origin at x y; orientation as getcell takes it
proc place {cell name x y {orientation 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orientation eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
    identify $name
}

# a point of a cell placed at x y in an orientation
proc moved {point x y {orientation 0}} {
    lassign $point px py
    switch -- $orientation {
        0 { return [list [expr {$x + $px}] [expr {$y + $py}]] }
        90 { return [list [expr {$x + $py}] [expr {$y - $px}]] }
        180 { return [list [expr {$x - $px}] [expr {$y - $py}]] }
        270 { return [list [expr {$x - $py}] [expr {$y + $px}]] }
        sideways { return [list [expr {$x - $px}] [expr {$y + $py}]] }
    }
    error "orientation $orientation"
}

proc label_port {name layer x1 y1 x2 y2 {direction n}} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name $direction $layer
    port make
}

# via1 sized to sit on a contact column of a transistor
proc column_via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# A transistor from the kit's generator with its guard ring, wrapped in a
# cell of its own: the outer contact columns (a) are joined by a metal 2
# strap above the device, the inner ones (b) by a strap below, and the
# gates by metal 1 bars over their contacts, joined on the left when the
# fingers alternate between top and bottom contacts. Returns the pins in
# the cell's coordinates. Extra generator settings may follow.
proc mos_cell {cell generator w l nf {extra {}}} {
    global pins
    if {[info exists pins($cell)]} {
        return $pins($cell)
    }
    set shapes [generate ${cell}_device $generator [concat [list w [expr {double($w) / $nf}] l $l nf $nf guard 1] $extra]]
    set columns {}
    set top_pads {}
    set bottom_pads {}
    set contacts {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $shapes $layer]} {
            set contacts [dict get $shapes $layer]
        }
    }
    foreach shape [dict get $shapes viali] {
        lassign $shape x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        set on_column 0
        foreach contact $contacts {
            lassign $contact cx1 cy1 cx2 cy2
            if {$x1 < $cx2 && $x2 > $cx1 && $y1 < $cy2 && $y2 > $cy1} {
                set on_column 1
            }
        }
        if {$on_column} {
            lappend columns [list $x $y1 $y2]
        } elseif {$y > 0} {
            lappend top_pads [list $x $y]
        } else {
            lappend bottom_pads [list $x $y]
        }
    }
    set columns [lsort -real -index 0 $columns]
    set ring {}
    foreach layer {psubdiffcont nsubdiffcont} {
        if {[dict exists $shapes $layer]} {
            set ring [dict get $shapes $layer]
        }
    }
    set ring_x1 [tcl::mathfunc::min {*}[lmap r $ring {lindex $r 0}]]
    set ring_y1 [tcl::mathfunc::min {*}[lmap r $ring {lindex $r 1}]]
    set ring_x2 [tcl::mathfunc::max {*}[lmap r $ring {lindex $r 2}]]
    set ring_y2 [tcl::mathfunc::max {*}[lmap r $ring {lindex $r 3}]]

    load $cell -silent
    place ${cell}_device device 0 0

    # gates
    set left [expr {[lindex $columns 0 0] - 0.4}]
    set top_y [lindex $top_pads 0 1]
    set xs [lmap pad $top_pads {lindex $pad 0}]
    hwire m1 $top_y $left [tcl::mathfunc::max {*}$xs] 0.2
    if {[llength $bottom_pads] > 0} {
        set bottom_y [lindex $bottom_pads 0 1]
        set xs [lmap pad $bottom_pads {lindex $pad 0}]
        hwire m1 $bottom_y $left [tcl::mathfunc::max {*}$xs] 0.2
        vwire m1 $left $bottom_y $top_y 0.2
    } else {
        set bottom_y [expr {-$top_y}]
    }

    # source and drain straps
    set a_y [expr {$top_y + 0.5}]
    set b_y [expr {$bottom_y - 0.5}]
    set a_x {}
    set b_x {}
    foreach column $columns index [range 0 [expr {[llength $columns] - 1}]] {
        lassign $column x y1 y2
        set span [expr {$y2 - $y1}]
        set vias [expr {max(1, int(($span / 2.0 - 0.05) / 0.5))}]
        if {$index % 2 == 0} {
            for {set v 0} {$v < $vias} {incr v} {
                column_via $x [expr {$span < 1.0 ? 0.0 : 0.25 + $v * 0.5}]
            }
            vwire m2 $x 0.0 $a_y 0.26
            lappend a_x $x
        } else {
            for {set v 0} {$v < $vias} {incr v} {
                column_via $x [expr {$span < 1.0 ? 0.0 : -0.25 - $v * 0.5}]
            }
            vwire m2 $x 0.0 $b_y 0.26
            lappend b_x $x
        }
    }
    hwire m2 $a_y [lindex $a_x 0] [lindex $a_x end] 0.26
    if {[llength $b_x] > 0} {
        hwire m2 $b_y [lindex $b_x 0] [lindex $b_x end] 0.26
    }
    save $cell
    load cds_core
    set pins($cell) [dict create a [list [lindex $a_x 0] [lindex $a_x end] $a_y] \
        b [list [lindex $b_x 0] [lindex $b_x end] $b_y] g [list $left $bottom_y] \
        ring [list $ring_x1 $ring_y1 $ring_x2 $ring_y2] top_g [list $left $top_y] \
        columns [lmap column $columns {lindex $column 0}] sided [expr {[llength $bottom_pads] == 0}]]
    return $pins($cell)
}

load cds_core -silent

# R0 string

# Units stand in rows of 20 between a ring of dummies. The string fills
# the rows from the centre outwards (rows 4, 3, 5, 2, 6, 1, 7, 0), so the
# resistance to every tap has its centroid near the middle of the array.
# Each row is a serpentine that enters and leaves at a top head; the
# links between rows run on metal 3 beside the array, nested.
proc draw_string {ax ay} {
    global unit_length tap_units total_units string
    set unit [generate cds_core_runit sky130_fd_pr__res_high_po_1p41 [list l $unit_length guard 0]]
    load cds_core
    lassign [lindex [dict get $unit xpolycontact] 0] - head_bottom - head_top
    set height [expr {2.0 * $head_top}]
    set pitch_x 1.83
    set gap 2.6
    set pitch_y [expr {$height + $gap}]
    set columns 20
    set order {4 3 5 2 6 1 7 0}
    set count $total_units
    if {[llength $tap_units] != 16 || [lindex $tap_units end] > $count || $count > [llength $order] * $columns} {
        error "the string cannot hold taps {$tap_units} in $count units"
    }
    set head_y [expr {($head_bottom + $head_top) / 2.0}]

    # unit centres: physical row p 0..9, column c 0..21
    set center_x [lmap c [range 0 21] {expr {$ax + ($c + 0.5) * $pitch_x}}]
    set center_y [lmap p [range 0 9] {expr {$ay + $height / 2.0 + $p * $pitch_y}}]
    set right [expr {$ax + 22 * $pitch_x}]
    set top [expr {$ay + 9 * $pitch_y + $height}]

    # every position holds a unit; the unused ones are dummies
    set used [dict create]
    for {set k 1} {$k <= $count} {incr k} {
        set i [expr {($k - 1) / $columns}]
        set j [expr {($k - 1) % $columns}]
        set p [expr {[lindex $order $i] + 1}]
        set c [expr {$i % 2 == 0 ? $j + 1 : $columns - $j}]
        dict set used $p,$c $k
        dict set where $k [list $p $c $j]
    }
    for {set p 0} {$p < 10} {incr p} {
        for {set c 0} {$c < 22} {incr c} {
            place cds_core_runit r0_${p}_$c [lindex $center_x $c] [lindex $center_y $p]
        }
    }

    # dummies: their heads shorted on metal 1 into one ring
    foreach p {0 9} {
        set y [lindex $center_y $p]
        rect m1 [expr {$ax + 0.26}] [expr {$y - $head_top + 0.01}] [expr {$right - 0.26}] [expr {$y + $head_top - 0.01}]
    }
    foreach c {0 21} {
        set x [lindex $center_x $c]
        rect m1 [expr {$x - 0.655}] [expr {$ay + 0.01}] [expr {$x + 0.655}] [expr {$top - 0.01}]
    }
    for {set p 1} {$p < 9} {incr p} {
        set spare {}
        for {set c 1} {$c < 21} {incr c} {
            if {![dict exists $used $p,$c]} {
                lappend spare $c
            }
        }
        if {[llength $spare] > 0} {
            set y [lindex $center_y $p]
            set first [tcl::mathfunc::min {*}$spare]
            set last [tcl::mathfunc::max {*}$spare]
            if {$first == 1} {
                set low [lindex $center_x 0]
                set high [expr {[lindex $center_x $last] + 0.655}]
            } else {
                set low [expr {[lindex $center_x $first] - 0.655}]
                set high [lindex $center_x 21]
            }
            rect m1 $low [expr {$y - $head_top + 0.01}] $high [expr {$y + $head_top - 0.01}]
        }
    }

    # junctions inside a row: bottom heads after even j, top after odd j
    for {set k 1} {$k < $count} {incr k} {
        lassign [dict get $where $k] p c j
        if {$j == $columns - 1} {
            continue
        }
        lassign [dict get $where [expr {$k + 1}]] - next
        set y [expr {[lindex $center_y $p] + ($j % 2 == 0 ? -$head_y : $head_y)}]
        set x1 [lindex $center_x [expr {min($c, $next)}]]
        set x2 [lindex $center_x [expr {max($c, $next)}]]
        rect m1 [expr {$x1 + 0.6}] [expr {$y - 0.65}] [expr {$x2 - 0.6}] [expr {$y + 0.65}]
    }

    # links between rows, on the side where a row ends
    set link_x 0
    for {set i 0} {$i < [llength $order] - 1 && ($i + 1) * $columns < $count} {incr i} {
        lassign [dict get $where [expr {($i + 1) * $columns}]] p1 c1
        lassign [dict get $where [expr {($i + 1) * $columns + 1}]] p2 c2
        set span [expr {abs($p1 - $p2)}]
        set y1 [expr {[lindex $center_y $p1] + $head_y}]
        set y2 [expr {[lindex $center_y $p2] + $head_y}]
        set x [lindex $center_x $c1]
        if {$c1 == $columns} {
            set column [expr {$right + 0.6 + ($span - 1) / 2 * 0.9}]
        } else {
            set column [expr {$ax - 0.6 - ($span - 1) / 2 * 0.9}]
        }
        foreach y [list $y1 $y2] {
            contact via1 $x $y
            hwire m2 $y $x $column 0.3
            stack m2 m3 $column $y
        }
        vwire m3 $column $y1 $y2 0.4
    }

    # taps: a via on the head before the junction, up or down into the
    # gap, then right along a track of that gap; taps from below keep the
    # lower tracks, and the further left a tap, the further from its row
    set gaps [dict create]
    foreach n $tap_units code [range 0 15] {
        lassign [dict get $where $n] p c j
        set on_top [expr {$j % 2 == 1 || $j == $columns - 1}]
        set gap_index [expr {$on_top ? $p : $p - 1}]
        dict lappend gaps $gap_index [list $code [lindex $center_x $c] [expr {[lindex $center_y $p] + ($on_top ? $head_y : -$head_y)}] $on_top]
    }
    set exits [dict create]
    dict for {gap_index taps} $gaps {
        set below [lsort -real -index 1 [lsearch -all -inline -index 3 $taps 1]]
        set above [lsort -real -index 1 [lsearch -all -inline -index 3 $taps 0]]
        set tracks [expr {[llength $below] + [llength $above]}]
        if {$tracks > 5} {
            error "gap $gap_index needs $tracks tap tracks"
        }
        set floor [expr {[lindex $center_y $gap_index] + $height / 2.0}]
        set first [expr {$floor + $gap / 2.0 - ($tracks - 1) * 0.25}]
        set slot [expr {[llength $below] - 1}]
        foreach tap $below {
            lappend assigned [list {*}$tap [expr {$first + $slot * 0.5}]]
            incr slot -1
        }
        set slot [llength $below]
        foreach tap $above {
            lappend assigned [list {*}$tap [expr {$first + $slot * 0.5}]]
            incr slot
        }
    }
    set exit_x [expr {$right + 0.6 + 4 * 0.9}]
    foreach tap $assigned {
        lassign $tap code x y - track
        contact via1 $x $y
        vwire m2 $x $y $track 0.26
        hwire m2 $track $x $exit_x 0.26
        dict set exits $code [list $exit_x $track]
    }

    # substrate ring one micron out, tied to the dummies
    set x1 [expr {$ax - 1.0}]
    set y1 [expr {$ay - 1.0}]
    set x2 [expr {$right + 1.0}]
    set y2 [expr {$top + 1.0}]
    foreach {bx1 by1 bx2 by2} [list $x1 $y1 $x2 [expr {$y1 + 0.17}] $x1 [expr {$y2 - 0.17}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.17}] $y2 [expr {$x2 - 0.17}] $y1 $x2 $y2] {
        box [um $bx1] [um $by1] [um $bx2] [um $by2]
        sky130::subconn_draw
        rect m1 [expr {$bx1 - 0.03}] [expr {$by1 - 0.03}] [expr {$bx2 + 0.03}] [expr {$by2 + 0.03}]
    }
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.5} {set x [expr {$x + 2.0}]} {
        contact mcon $x [expr {$y1 + 0.085}]
        contact mcon $x [expr {$y2 - 0.085}]
    }
    for {set y [expr {$y1 + 1.0}]} {$y < $y2 - 0.5} {set y [expr {$y + 2.0}]} {
        contact mcon [expr {$x1 + 0.085}] $y
        contact mcon [expr {$x2 - 0.085}] $y
    }
    foreach c {0 21} x_ring [list $x1 $x2] {
        foreach p {0 9} {
            hwire m1 [lindex $center_y $p] $x_ring [lindex $center_x $c] 0.5
        }
    }

    # X enters the first unit's top head from the left
    lassign [dict get $where 1] p c
    set string [dict create x [list [lindex $center_x $c] [expr {[lindex $center_y $p] + $head_y}]] \
        taps $exits box [list $ax $ay $right $top] \
        ring [list $x1 $y1 $x2 $y2] pitch_y $pitch_y]
}


# a transistor cell turned a quarter left: a on the left, b on the right,
# the gate contact below b
proc turned {cell name xc yc} {
    global pins
    place $cell $name $xc $yc 270
    set pin $pins($cell)
    lassign [dict get $pin a] ax - ay
    lassign [dict get $pin b] bx - by
    lassign [dict get $pin g] gx gy
    lassign [dict get $pin ring] rx1 ry1 rx2 ry2
    return [dict create a [list [expr {$xc - $ay}] [expr {$yc + $ax}]] \
        b [list [expr {$xc - $by}] [expr {$yc + $bx}]] \
        g [list [expr {$xc - $gy}] [expr {$yc + $gx}]] \
        ring [list [expr {$xc - $ry2}] [expr {$yc + $rx1}] [expr {$xc - $ry1}] [expr {$yc + $rx2}]]]
}

# a terminal that is also the body: down through its strap onto the ring
proc to_ring {point} {
    lassign $point x y
    contact via1 $x $y
    contact mcon $x $y
}

# gate contact up to metal 3
proc gate_up {point} {
    lassign $point x y
    stack m1 m3 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Tap column

# One slice per tap, code 0 at the bottom, and the Co reset switch on top.
# Each slice holds the tap switch, turned, in the isolated p-well on the
# left, then its NOR gate: the pull-ups in series above, the pull-downs
# below. The switch drains share the y bus (metal 3), the p-well ties on a
# strip of local interconnect on its left, and a_n and b_n come from the
# bus columns on the right on metal 4.
set slice_pitch 4.6
proc draw_taps {xs ys} {
    global slice_pitch taps
    mos_cell cds_core_switch sky130_fd_pr__nfet_01v8 20 0.15 4
    mos_cell cds_core_reset sky130_fd_pr__nfet_01v8 2 0.15 1
    mos_cell cds_core_n05 sky130_fd_pr__nfet_01v8 0.5 0.15 1
    mos_cell cds_core_p2 sky130_fd_pr__pfet_01v8 2 0.15 1
    set xb [expr {$xs + 8.95}]
    set xa [expr {$xb + 3.17}]
    set y_bus [expr {$xs + 6.2}]
    set bus_x [expr {$xs + 19.5}]
    set top [expr {$ys + 16 * $slice_pitch}]
    set entries [dict create]

    for {set code 0} {$code < 16} {incr code} {
        set y0 [expr {$ys + $code * $slice_pitch}]
        set yu [expr {$y0 + 1.2}]
        set yl [expr {$y0 - 1.2}]
        place cds_core_switch switch_$code $xs $y0 270
        dict set entries $code [list [expr {$xs - 3.275}] $y0]

        # drains onto the y bus
        hwire m2 $y0 [expr {$xs + 3.275}] $y_bus 0.26
        stack m2 m3 $y_bus $y0

        set m3 [turned cds_core_n05 pull_a_$code $xb $yl]
        set m4 [turned cds_core_n05 pull_b_$code [expr {$xb + 2.7}] $yl]
        set m2 [turned cds_core_p2 up_b_$code $xa $yu]
        set m1 [turned cds_core_p2 up_a_$code [expr {$xa + 4.3}] $yu]

        # sources and bodies
        to_ring [dict get $m3 a]
        to_ring [dict get $m4 b]
        to_ring [dict get $m1 b]
        foreach {left right} [list $m3 $m4 $m2 $m1] {
            set x1 [lindex [dict get $left ring] 2]
            set x2 [lindex [dict get $right ring] 0]
            set y [expr {[lindex [dict get $left ring] 1] + 0.3}]
            rect li [expr {$x1 - 0.1}] [expr {$y - 0.1}] [expr {$x2 + 0.1}] [expr {$y + 0.1}]
        }

        # select: pull-down drains, series pull-up drain, switch gate
        lassign [dict get $m3 b] x1 y1
        lassign [dict get $m4 a] x2 y2
        rect m2 [expr {$x1 - 0.13}] [expr {$y2 - 0.13}] [expr {$x2 + 0.13}] [expr {$y1 + 0.13}]
        set x_select [expr {($x1 + $x2) / 2.0}]
        set y_select [expr {$y0 - 1.36}]
        lassign [dict get $m2 a] - y_up
        stack m2 m3 $x_select $yl
        stack m2 m3 $x_select $y_up
        vwire m3 $x_select $y_select $y_up 0.42
        contact via3 $x_select $y_select
        lassign [moved [dict get [mos_cell cds_core_switch {} 0 0 0] g] $xs $y0 270] gx gy
        stack m1 m4 $gx $gy
        hwire m4 $y_select $gx $x_select 0.3

        # one n-well over both pull-ups
        lassign [dict get $m2 ring] x1 y1
        lassign [dict get $m1 ring] - - x2 y2
        rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]

        # series node between the pull-ups
        lassign [dict get $m2 b] x1 y1
        lassign [dict get $m1 a] x2 y2
        rect m2 [expr {$x1 - 0.13}] [expr {$y2 - 0.13}] [expr {$x2 + 0.13}] [expr {$y1 + 0.13}]

        # gates: a_n on metal 4 through the slice centre, b_n above it
        set y_a $y0
        set y_b [expr {$y0 + 1.95}]
        foreach device [list $m3 $m1] {
            lassign [dict get $device g] x y
            gate_up [list $x $y]
            vwire m3 $x $y $y_a 0.42
            contact via3 $x $y_a
        }
        foreach device [list $m4 $m2] {
            lassign [dict get $device g] x y
            gate_up [list $x $y]
            vwire m3 $x $y $y_b 0.42
            contact via3 $x $y_b
        }
        set a_bus [expr {$bus_x + ($code % 4) * 0.8}]
        set b_bus [expr {$bus_x + 3.2 + ($code / 4) * 0.8}]
        hwire m4 $y_a [lindex [dict get $m3 g] 0] $a_bus 0.3
        contact via3 $a_bus $y_a
        hwire m4 $y_b [lindex [dict get $m4 g] 0] $b_bus 0.3
        contact via3 $b_bus $y_b
    }

    # Co reset switch: vref on the left, y on the right
    set y0 $top
    set reset [turned cds_core_reset reset $xs $y0]
    lassign [dict get $reset b] x y
    hwire m2 $y $x $y_bus 0.26
    stack m2 m3 $y_bus $y
    lassign [dict get $reset ring] x1 y1 x2 y2
    rect li [expr {$xs - 3.37}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y0 + 0.1}]

    # rails and buses along the column
    set bottom [expr {$ys - $slice_pitch / 2.0}]
    set column_top [expr {$top + $slice_pitch / 2.0}]
    rect li [expr {$xs - 3.37}] [expr {$ys - 1.6}] [expr {$xs - 3.2}] [expr {$top}]
    vwire m3 $y_bus $ys $top 0.4
    vwire m1 [expr {$xb - 1.025}] $bottom [expr {$top - $slice_pitch / 2.0}] 0.26
    vwire m1 [expr {$xa + 4.3 + 1.82}] $bottom [expr {$top - $slice_pitch / 2.0}] 0.26
    for {set bus 0} {$bus < 8} {incr bus} {
        vwire m3 [expr {$bus_x + $bus * 0.8}] $bottom [expr {$top - $slice_pitch / 2.0}] 0.3
    }

    # the isolated p-well and its n-well ring
    box [um [expr {$xs - 5.4}]] [um [expr {$ys - 3.6}]] [um [expr {$xs + 5.4}]] [um [expr {$top + 3.6}]]
    sky130::deep_nwell_draw

    set taps [dict create entries $entries y_bus $y_bus reset $reset \
        vss_x [expr {$xb - 1.025}] vdd_x [expr {$xa + 4.3 + 1.82}] bus_x $bus_x \
        bottom $bottom top $column_top]
}


# Decoder

# Slices below the tap column, with the same rails: the trim inverters,
# then the 2-to-4 NAND predecoders of trim[1:0] (a_n) and trim[3:2] (b_n).
# Pull-downs sit on the left next to the vss rail, pull-ups on the right
# next to the vdd rail. Inputs arrive on metal 4 above (a) and below (b)
# the slice centre, the output leaves on metal 4 at the centre.
proc draw_decoder {xs ys} {
    global slice_pitch taps
    mos_cell cds_core_n1 sky130_fd_pr__nfet_01v8 1 0.15 1
    mos_cell cds_core_n05 sky130_fd_pr__nfet_01v8 0.5 0.15 1
    mos_cell cds_core_p1 sky130_fd_pr__pfet_01v8 1 0.15 1
    set vss_x [dict get $taps vss_x]
    set vdd_x [dict get $taps vdd_x]
    set bus_x [dict get $taps bus_x]
    set x_y [expr {$xs + 15.0}]
    set bus [dict create]
    foreach index {0 1 2 3} {
        dict set bus a_n\[$index\] [expr {$bus_x + $index * 0.8}]
        dict set bus b_n\[$index\] [expr {$bus_x + 3.2 + $index * 0.8}]
        dict set bus trim\[$index\] [expr {$bus_x + 6.4 + $index * 0.8}]
        dict set bus trim_n\[$index\] [expr {$bus_x + 9.6 + $index * 0.8}]
    }
    set gates {
        inv trim[0] {} trim_n[0]
        inv trim[1] {} trim_n[1]
        inv trim[2] {} trim_n[2]
        inv trim[3] {} trim_n[3]
        nand trim_n[0] trim_n[1] a_n[0]
        nand trim[0] trim_n[1] a_n[1]
        nand trim_n[0] trim[1] a_n[2]
        nand trim[0] trim[1] a_n[3]
        nand trim_n[2] trim_n[3] b_n[0]
        nand trim[2] trim_n[3] b_n[1]
        nand trim_n[2] trim[3] b_n[2]
        nand trim[2] trim[3] b_n[3]
    }
    set index 0
    foreach {kind in_a in_b out} $gates {
        incr index
        set y0 [expr {$ys - $index * $slice_pitch}]
        set yu [expr {$y0 + 1.2}]
        set yl [expr {$y0 - 1.2}]
        set y_a [expr {$y0 + 1.95}]
        set y_b [expr {$y0 - 1.95}]
        set up_x [expr {$vdd_x - 1.32}]
        set up [turned cds_core_p1 ${kind}_up_$index $up_x $yu]
        to_ring [dict get $up b]
        set join_x [expr {$x_y - 0.2}]
        if {$kind eq "inv"} {
            set down [turned cds_core_n05 ${kind}_down_$index [expr {$vss_x + 1.025}] $yl]
            to_ring [dict get $down a]
            lassign [dict get $down b] x1 y1
            set inputs [list $up a $down a]
        } else {
            set second [turned cds_core_p1 ${kind}_up2_$index [expr {$up_x - 3.8}] $yu]
            to_ring [dict get $second a]
            set join_x [expr {[lindex [dict get $second b] 0] - 0.13}]
            lassign [dict get $second ring] - r1 - r2
            set rx1 [lindex [dict get $second ring] 2]
            set rx2 [lindex [dict get $up ring] 0]
            rect li [expr {$rx1 - 0.1}] [expr {$r1 + 0.2}] [expr {$rx2 + 0.1}] [expr {$r1 + 0.4}]
            rect nwell [expr {[lindex [dict get $second ring] 0] - 0.2}] [expr {$r1 - 0.2}] [expr {[lindex [dict get $up ring] 2] + 0.2}] [expr {$r2 + 0.2}]
            set low [turned cds_core_n1 ${kind}_low_$index [expr {$vss_x + 1.275}] $yl]
            set high [turned cds_core_n1 ${kind}_high_$index [expr {$vss_x + 1.275 + 3.2}] $yl]
            to_ring [dict get $low a]
            lassign [dict get $low b] x1 y1
            lassign [dict get $high a] x2 y2
            rect m2 [expr {$x1 - 0.13}] [expr {$y2 - 0.13}] [expr {$x2 + 0.13}] [expr {$y1 + 0.13}]
            set rx1 [lindex [dict get $low ring] 2]
            set rx2 [lindex [dict get $high ring] 0]
            set r1 [lindex [dict get $low ring] 1]
            rect li [expr {$rx1 - 0.1}] [expr {$r1 + 0.2}] [expr {$rx2 + 0.1}] [expr {$r1 + 0.4}]
            lassign [dict get $high b] x1 y1
            set inputs [list $up a $high a $second b $low b]
        }
        rect m2 $join_x [expr {$yu - 0.35}] [expr {[lindex [dict get $up a] 0] + 0.13}] [expr {$yu + 0.35}]
        stack m2 m3 $x_y $yu
        hwire m2 $y1 $x1 $x_y 0.26
        stack m2 m3 $x_y $y1
        vwire m3 $x_y $y1 $yu 0.42
        contact via3 $x_y $y0
        hwire m4 $y0 $x_y [dict get $bus $out] 0.3
        contact via3 [dict get $bus $out] $y0

        # gates
        foreach {device input} $inputs {
            lassign [dict get $device g] x y
            set line [expr {$input eq "a" ? $y_a : $y_b}]
            gate_up [list $x $y]
            vwire m3 $x $y $line 0.42
            contact via3 $x $line
        }
        foreach input {a b} line [list $y_a $y_b] name [list $in_a $in_b] {
            if {$name eq ""} {
                continue
            }
            set xs_gate [lmap {device which} $inputs {expr {$which eq $input ? [lindex [dict get $device g] 0] : 1e9}}]
            set x_first [tcl::mathfunc::min {*}$xs_gate]
            hwire m4 $line $x_first [dict get $bus $name] 0.3
            contact via3 [dict get $bus $name] $line
        }
    }

    # rails and buses down through the decoder
    set bottom [expr {$ys - ($index + 0.5) * $slice_pitch}]
    vwire m1 $vss_x $bottom [dict get $taps bottom] 0.26
    vwire m1 $vdd_x $bottom [dict get $taps bottom] 0.26
    foreach name [dict keys $bus] {
        set x [dict get $bus $name]
        set high [expr {[string match trim* $name] ? $ys - 0.5 * $slice_pitch : [dict get $taps bottom]}]
        vwire m3 $x $bottom $high 0.3
    }
    dict set taps decoder_bottom $bottom
    dict set taps bus $bus
}


# Clamp driver

# Two inverters above the Co reset switch, on the tap column's rails: the
# second one is wide enough to switch both clamp gates in well under a
# nanosecond. Its output comes down on metal 3 to the reset switch gate.
proc draw_driver {xs} {
    global slice_pitch taps
    mos_cell cds_core_p6 sky130_fd_pr__pfet_01v8 6 0.15 2
    mos_cell cds_core_n3 sky130_fd_pr__nfet_01v8 3 0.15 2
    set vss_x [dict get $taps vss_x]
    set vdd_x [dict get $taps vdd_x]
    set top [expr {[dict get $taps top] - $slice_pitch / 2.0}]
    set x_y [expr {$xs + 15.0}]
    set x_out [expr {$xs + 19.0}]

    # first inverter
    set y1 [expr {$top + $slice_pitch}]
    set up [turned cds_core_p1 driver_up_1 [expr {$vdd_x - 1.32}] [expr {$y1 + 1.2}]]
    set down [turned cds_core_n05 driver_down_1 [expr {$vss_x + 1.025}] [expr {$y1 - 1.2}]]
    to_ring [dict get $up b]
    to_ring [dict get $down a]
    lassign [dict get $up a] x1 y_up
    lassign [dict get $down b] x2 y_down
    hwire m2 $y_up $x1 $x_y 0.26
    hwire m2 $y_down $x2 $x_y 0.26
    stack m2 m3 $x_y $y_up
    stack m2 m3 $x_y $y_down
    set first_low $y_down
    set y_in [expr {$y1 + 1.95}]
    foreach device [list $up $down] {
        lassign [dict get $device g] x y
        gate_up [list $x $y]
        vwire m3 $x $y $y_in 0.42
        contact via3 $x $y_in
    }
    set x_port [expr {$xs + 33.0}]
    hwire m4 $y_in [lindex [dict get $down g] 0] $x_port 0.3

    # second inverter
    set y2 [expr {$y1 + 5.3}]
    set up [turned cds_core_p6 driver_up_2 [expr {$vdd_x - 2.32}] [expr {$y2 + 1.5}]]
    set down [turned cds_core_n3 driver_down_2 [expr {$vss_x + 1.525}] [expr {$y2 - 1.5}]]
    to_ring [dict get $up a]
    to_ring [dict get $down a]
    lassign [dict get $up ring] - y1r x2 y2r
    foreach dy {-0.6 0 0.6} {
        contact mcon [expr {$x2 - 0.085}] [expr {($y1r + $y2r) / 2.0 + $dy}]
    }
    lassign [dict get $up b] x1 y_up
    lassign [dict get $down b] x2 y_down
    hwire m2 $y_up $x1 $x_out 0.26
    hwire m2 $y_down $x2 $x_out 0.26
    stack m2 m3 $x_out $y_up
    stack m2 m3 $x_out $y_down
    set y_gate [expr {$y2 + 3.3}]
    foreach device [list $up $down] {
        lassign [dict get $device g] x y
        gate_up [list $x $y]
        vwire m3 $x $y $y_gate 0.42
        contact via3 $x $y_gate
    }
    hwire m4 $y_gate [lindex [dict get $down g] 0] [lindex [dict get $up g] 0] 0.3
    vwire m3 $x_y $first_low $y_gate 0.42
    contact via3 $x_y $y_gate

    # clamp_on down to the reset switch gate, and out along the top
    set reset [dict get $taps reset]
    lassign [dict get $reset g] gx gy
    stack m1 m4 $gx $gy
    vwire m3 $x_out $gy $y_up 0.42
    contact via3 $x_out $gy
    hwire m4 $gy $gx $x_out 0.3
    set y_line [expr {$y_gate + 1.5}]
    contact via3 $x_out $y_up
    vwire m4 $x_out $y_up $y_line 0.3
    dict set taps clamp_on [list $x_out $y_line]
    dict set taps clamp [list $x_port $y_in]
    dict set taps driver_top [expr {$y2 + 3.0}]
    vwire m1 $vss_x [expr {$top - $slice_pitch / 2.0}] [expr {$y2 - 0.2}] 0.26
    vwire m1 $vdd_x [expr {$top - $slice_pitch / 2.0}] [expr {$y2 + 2.4}] 0.26
}

# Clamp switch: turned, vref on the left, X on the right
proc draw_clamp {xc yc} {
    global clamp
    mos_cell cds_core_clamp sky130_fd_pr__nfet_01v8 10 0.15 2
    set clamp [turned cds_core_clamp clamp $xc $yc]
    lassign [dict get $clamp ring] x1 y1 x2 y2
    foreach dx {-2 0 2} {
        contact mcon [expr {$xc + $dx}] [expr {$y2 - 0.085}]
    }
    hwire m1 [expr {$y2 - 0.085}] [expr {$xc - 2}] [expr {$xc + 2}] 0.23
}

# Buffer OTA

# Drawn from xschem/cds_buffer.sch as rows of cells, the bottom row first,
# each with its left edge. Entries:
#   mos NAME DEVICE W L FINGERS A B GATE BODY ?top? ?thin|halves? (A
#       outer columns, B inner; top puts every gate contact above the
#       device, thin keeps the metal of the inner columns to their lower
#       half, halves also that of the outer ones to their upper half)
#   res NAME WIDTH L TOP BOTTOM ?turned?
#   filter NAME UNITS UNIT_L CAP INPUT OUTPUT PLATE
#   comp NAME CAP RZ_WIDTH RZ_L INPUT OUTPUT
# A pin leaves its row upwards (A, TOP, and every pin of the bottom row)
# or downwards (B, gate, BOTTOM), unless its net carries ^ or v. A net
# equal to the body goes onto the guard ring; + routes it as well.
set buffer_rows {
    filters 0.0 {
        filter cfpb 10 19.13 30 pbr pb vdd
        filter cfvcp 10 19.13 30 vcpr vcp vdd
        filter cfgs 10 19.13 30 gsr gs vss
        filter cfvcn 10 19.13 30 vcnr vcn vss
        filter cfgk 10 19.13 30 gkr gk vss
        comp cc 24.34 2.85 20.35 x1 out
    }
    sinks 16.0 {
        res rk 1.41 30.01 skv vss turned
        mos mnb4 nfet_01v8 3 1 1 gkrv sk gkr vss
        mos mb0 nfet_01v8 2 1 1 vss pbr bias vss
        mos mnb2 nfet_01v8 2 1 1 vss vcpr bias vss
        mos mnr nfet_01v8 4 1 1 gsrv sr gsr vss
        res rr 0.35 14.09 srv vss turned
        mos mnb1 nfet_01v8 1 1.5 1 vss+ vcnr vcnr vss
        res r9 1.41 3.44 vss s9
        mos mn9a nfet_01v8 28 1 4 s9v f1^ gs vss top halves
        mos mn10a nfet_01v8 28 1 4 s10v f2^ gs vss top halves
        mos mn10b nfet_01v8 28 1 4 s10v f2^ gs vss top halves
        mos mn9b nfet_01v8 28 1 4 s9v f1^ gs vss top halves
        res r10 1.41 3.44 vss s10
        mos mn11 nfet_01v8_lvt 8 0.5 2 x1 f1^ vcn vss {} thin
        mos mn12 nfet_01v8_lvt 8 0.5 2 d2 f2^ vcn vss {} thin
        mos mn7 nfet_01v8 72 1 12 s7v out^ gk vss top
        res r7 2.85 1.37 vss s7
    }
    pair 86.0 {
        mos mp1a pfet_01v8_lvt 70 0.35 8 ts+ f1 inp^ ts top thin
        mos mp2a pfet_01v8_lvt 70 0.35 8 ts f2 inn^ ts top thin
        mos mp2b pfet_01v8_lvt 70 0.35 8 ts f2 inn^ ts top thin
        mos mp1b pfet_01v8_lvt 70 0.35 8 ts f1 inp^ ts top thin
        mos mp15 pfet_01v8_lvt 4 0.5 2 p1v x1 vcp^ vdd
        mos mp13 pfet_01v8_lvt 8 2 1 vdd p1 d2 vdd
        mos mp14 pfet_01v8_lvt 8 2 1 vdd p2 d2 vdd
        mos mp16 pfet_01v8_lvt 4 0.5 2 p2v d2 vcp^ vdd
        mos mp6 pfet_01v8 80 0.35 8 vdd out x1 vdd top
    }
    bias 86.0 {
        res r5 2.85 6.05 s5 vdd
        res r0 0.35 19.1 sp0 vdd
        res rb1 0.35 19.1 sb1 vdd
        res rb3 0.35 19.1 sb3 vdd
        res rb4 0.35 19.1 sb4 vdd
        mos mp5 pfet_01v8_lvt 96 1 12 s5 ts pb vdd
        mos mp0 pfet_01v8_lvt 4 1 1 sp0 pbr pbr vdd
        mos mpb1 pfet_01v8_lvt 4 1 1 sb1 vcnr pb vdd
        mos mpb3 pfet_01v8_lvt 4 1 1 sb3 gsr pb vdd
        mos mpb5 pfet_01v8_lvt 4 1 1 sb4 gkr pb vdd
        mos mpb2 pfet_01v8_lvt 2 2 1 vdd vcpr vcpr vdd
    }
}

# The input pair is split in halves, ABBA, and so are the sinks, each with
# its degeneration resistor at its own end. Mirror halves and cascodes
# stand side by side, and the bias legs stand in the order of their
# degeneration resistors. The gate filters sit in the bottom row under the
# devices they feed, away from Y and buf_out, with their resistors under
# their own capacitors.

# Channels: the bottom of the one below the pair row, the allowed x range
# of each channel's tracks, and where each net's link column should stand
set buffer_anchor -0.5
set buffer_spans {0.0 197.0 0.0 197.0 86.0 158.0 86.0 157.0 86.0 157.0}
set buffer_links {
    pb 87 vcp 88.5 pbr 90 vcpr 91.5 gsr 93 gkr 94.5 vcnr 99 vss 102 vdd 106
    inp 111 x1 140 out 152
}

# net, direction and whether it also goes onto the ring
proc pin_net {raw default} {
    set ring 0
    set direction $default
    if {[string index $raw end] eq "+"} {
        set ring 1
        set raw [string range $raw 0 end-1]
    }
    switch -- [string index $raw end] {
        ^ { set direction up; set raw [string range $raw 0 end-1] }
        v { set direction down; set raw [string range $raw 0 end-1] }
    }
    return [list $raw $direction $ring]
}

# bounding box of a layer's rectangles
proc extent {shapes layer} {
    set rects [dict get $shapes $layer]
    return [list [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 0}]] \
        [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 1}]] \
        [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 2}]] \
        [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 3}]]]
}

# A poly resistor with its guard ring, in a cell of its own: a head on
# vss is strapped to the ring, the other is brought up to metal 3.
proc res_cell {cell width length top bottom} {
    set tag [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} $width]
    set shapes [generate ${cell}_device sky130_fd_pr__res_high_po_$tag [list l $length guard 1]]
    set heads [lsort -real -index 1 [dict get $shapes xpolycontact]]
    set ring [extent $shapes psubdiffcont]
    lassign $ring rx1 ry1 rx2 ry2
    load $cell -silent
    place ${cell}_device device 0 0
    set pins {}
    set tied 0
    foreach raw [list $bottom $top] head $heads side {down up} {
        lassign [pin_net $raw $side] net direction
        lassign $head - y1 - y2
        set y [expr {($y1 + $y2) / 2.0}]
        if {$net eq "vss"} {
            set edge [expr {$side eq "up" ? $ry2 - 0.05 : $ry1 + 0.05}]
            rect li -0.1 [expr {min($y, $edge)}] 0.1 [expr {max($y, $edge)}]
            set tied 1
        } else {
            stack m1 m3 0 $y
            lappend pins [list $net $direction 0 $y]
        }
    }
    save $cell
    load cds_core
    return [dict create box $ring ring $ring body vss pins $pins tied $tied]
}

# A gate filter: the resistor string under its own capacitor, its units
# joined in a serpentine that starts and ends at the top, the last unit
# tied to the top plate by a metal 4 tab.
proc filter_cell {cell units length cap input output plate} {
    set shapes [generate ${cell}_cap sky130_fd_pr__cap_mim_m3_1 [list w $cap l $cap]]
    lassign [extent $shapes metal3] px1 py1 px2 py2
    lassign [extent $shapes mimcap] - - - cy2
    set string [generate ${cell}_string sky130_fd_pr__res_high_po_0p35 [list l $length nx $units guard 0]]
    set heads [dict get $string xpolycontact]
    set top [tcl::mathfunc::max {*}[lmap h $heads {expr {([lindex $h 1] + [lindex $h 3]) / 2.0}}]]
    set dy [expr {$py2 + 1.6 - $top}]
    set columns [lsort -real -unique [lmap h $heads {expr {([lindex $h 0] + [lindex $h 2]) / 2.0}}]]
    load $cell -silent
    place ${cell}_cap cap 0 0
    place ${cell}_string string 0 $dy
    set y_top [expr {$top + $dy}]
    set y_bottom [expr {-$top + $dy}]
    for {set k 0} {$k < $units - 1} {incr k} {
        set y [expr {$k % 2 == 0 ? $y_bottom : $y_top}]
        rect m1 [expr {[lindex $columns $k] - 0.16}] [expr {$y - 0.3}] [expr {[lindex $columns [expr {$k + 1}]] + 0.16}] [expr {$y + 0.3}]
    }
    set x_in [lindex $columns 0]
    set x_out [lindex $columns end]
    stack m1 m3 $x_in $y_top
    stack m1 m4 $x_out $y_top
    rect m4 [expr {$x_out - 0.3}] [expr {$cy2 - 1.0}] [expr {$x_out + 0.3}] [expr {$y_top + 0.3}]
    set x_plate [expr {$px1 + 1.0}]
    save $cell
    load cds_core
    return [dict create box [list $px1 $py1 $px2 [expr {$y_top + 1.2}]] ring {} body {} \
        pins [list [list $input up $x_in $y_top] [list $output up $x_out $y_top] [list $plate up $x_plate [expr {$py2 - 0.3}]]]]
}

# Miller capacitor with its zero resistor on its left. The bottom plate,
# which carries the substrate capacitance, takes the resistor's lower
# head through a metal 3 tab; the top plate reaches the output pin
# through a metal 4 tab above the capacitor.
proc comp_cell {cell cap width length input output} {
    set shapes [generate ${cell}_cap sky130_fd_pr__cap_mim_m3_1 [list w $cap l $cap ccov 10]]
    lassign [extent $shapes metal3] px1 py1 px2 py2
    lassign [extent $shapes mimcapcontact] sx1 sy1 sx2 sy2
    set tag [dict get {1.41 1p41 2.85 2p85} $width]
    set resistor [generate ${cell}_rz sky130_fd_pr__res_high_po_$tag [list l $length guard 0]]
    lassign [extent $resistor xpolycontact] hx1 hy1 hx2 hy2
    set heads [lsort -real -index 1 [dict get $resistor xpolycontact]]
    set x_rz [expr {$px1 - 1.6 - $hx2}]
    load $cell -silent
    place ${cell}_cap cap 0 0
    place ${cell}_rz rz $x_rz 0
    set y_low [expr {([lindex $heads 0 1] + [lindex $heads 0 3]) / 2.0}]
    set y_high [expr {([lindex $heads 1 1] + [lindex $heads 1 3]) / 2.0}]
    stack m1 m3 $x_rz $y_high
    set x_via [expr {$px1 - 0.5}]
    contact via1 $x_rz $y_low
    hwire m2 $y_low $x_rz $x_via 0.3
    contact via2 $x_via $y_low
    rect m3 [expr {$x_via - 0.3}] [expr {$y_low - 0.3}] [expr {$px1 + 0.5}] [expr {$y_low + 0.3}]
    set x_tab [expr {($sx1 + $sx2) / 2.0}]
    set y_tab [expr {$py2 + 1.6}]
    rect m4 [expr {$x_tab - 0.3}] [expr {$sy2 - 1.0}] [expr {$x_tab + 0.3}] [expr {$y_tab + 0.3}]
    stack m3 m4 $x_tab $y_tab
    rect m3 [expr {$x_tab - 0.25}] [expr {$y_tab - 0.25}] [expr {$x_tab + 0.25}] [expr {$y_tab + 0.25}]
    save $cell
    load cds_core
    return [dict create box [list [expr {$x_rz + $hx1 - 0.3}] $py1 $px2 [expr {$y_tab + 0.5}]] ring {} body {} \
        pins [list [list $input up $x_rz $y_high] [list $output up $x_tab $y_tab]]]
}

# a box or a point of a cell turned a quarter clockwise
proc turn_box {box} {
    lassign $box x1 y1 x2 y2
    return [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
}

# Free tracks needed between neighbouring tracks: one between a gate
# filter line and a signal net of the buffer and between the folding
# nodes, two between a filter line and Y or the output. Only tracks that
# overlap in x count.
proc apart {one two span} {
    if {$one eq {}} {
        return 0
    }
    set signal {inp inn out x1 f1 f2 d2 p1 p2}
    set filter {pb vcp vcn gs gk pbr vcpr vcnr gsr gkr}
    set pair [list $one $two]
    set clash [expr {([lindex $pair 0] in $signal && [lindex $pair 1] in $filter) ||
        ([lindex $pair 1] in $signal && [lindex $pair 0] in $filter) ||
        ([lsort $pair] eq {f1 f2}) ||
        ([lindex $pair 0] in {f1 f2} && [lindex $pair 1] in {out inn inp}) ||
        ([lindex $pair 1] in {f1 f2} && [lindex $pair 0] in {out inn inp})}]
    if {!$clash} {
        return 0
    }
    set a [dict get $span $one]
    set b [dict get $span $two]
    if {[tcl::mathfunc::min {*}$a] >= [tcl::mathfunc::max {*}$b] || [tcl::mathfunc::min {*}$b] >= [tcl::mathfunc::max {*}$a]} {
        return 0
    }
    set near {inp inn out}
    if {($one in $near && $two in $filter) || ($two in $near && $one in $filter)} {
        return 2
    }
    return 1
}

proc draw_buffer {} {
    global buffer_rows buffer_anchor buffer_spans buffer_links buffer pins
    set track_pitch 0.6

    # cells and their pins, row by row; MOS pins are drawn in place
    set rows {}
    set row_index 0
    foreach {row x0 devices} $buffer_rows {
        set list {}
        foreach entry [split [string trim $devices] \n] {
            set entry [string trim $entry]
            set kind [lindex $entry 0]
            set name [lindex $entry 1]
            switch -- $kind {
                mos {
                    lassign $entry - - generator w l nf a b g body
                    set extra {}
                    foreach option [lsearch -all -inline -not [lrange $entry 10 end] {}] {
                        lappend extra {*}[dict get {top {botc 0} thin {viasrc +50} halves {viasrc +50 viadrn -50}} $option]
                    }
                    set pin [mos_cell cds_core_$name sky130_fd_pr__$generator $w $l $nf $extra]
                    set ring [dict get $pin ring]
                    set cell [dict create box $ring ring $ring body $body mos $pin nets [list $a $b $g]]
                }
                res {
                    lassign $entry - - width length upper lower turned
                    set cell [res_cell cds_core_$name $width $length $upper $lower]
                    if {$turned ne ""} {
                        dict set cell turned 1
                        dict set cell box [turn_box [dict get $cell box]]
                        dict set cell ring [dict get $cell box]
                    }
                }
                filter {
                    lassign $entry - - units length cap input output plate
                    set cell [filter_cell cds_core_$name $units $length $cap $input $output $plate]
                }
                comp {
                    lassign $entry - - cap width length input output
                    set cell [comp_cell cds_core_$name $cap $width $length $input $output]
                }
            }
            if {$row_index == 0} {
                dict set cell bottom_row 1
            }
            lappend list $name $cell
        }
        lappend rows $row $x0 $list
        incr row_index
    }
    set count [expr {[llength $rows] / 3}]

    # x positions: same-body rings 1 um apart and joined, other bodies 2 um
    set r 0
    foreach {row x0 list} $rows {
        set x $x0
        set previous {}
        set well 0
        foreach {name cell} $list {
            lassign [dict get $cell box] bx1 by1 bx2 by2
            if {$previous ne {}} {
                set same [expr {[dict get $previous body] ne {} && [dict get $previous body] eq [dict get $cell body]}]
                set x [expr {$x + ($same ? 1.0 : 2.0)}]
                if {!$same} {
                    incr well
                }
            }
            dict set cell well $well
            dict set cell xc [expr {$x - $bx1}]
            set x [expr {$x - $bx1 + $bx2}]
            set previous $cell
            dict set placed $r,$name $cell
        }
        set right($r) $x
        set height($r) [tcl::mathfunc::max {*}[lmap {name cell} $list {expr {[lindex [dict get $cell box] 3] - [lindex [dict get $cell box] 1]}}]]
        incr r
    }

    # pins: net, direction, x, the y offset from the row centre, and how
    # a pin is brought to metal 3 once the row is placed
    set r 0
    foreach {row x0 list} $rows {
        set pinlist($r) {}
        foreach {name -} $list {
            set cell [dict get $placed $r,$name]
            set xc [dict get $cell xc]
            lassign [dict get $cell box] - by1 - by2
            set yo [expr {-($by1 + $by2) / 2.0}]
            if {[dict exists $cell mos]} {
                set pin [dict get $cell mos]
                lassign [dict get $cell nets] a b g
                set body [dict get $cell body]
                lassign [pin_net $a up] net direction ring
                lassign [dict get $pin a] ax1 ax2 ay
                if {$net eq $body} {
                    dict lappend cell rings a
                }
                if {$net ne $body || $ring} {
                    lappend pinlist($r) [list $net $direction [expr {$xc + $ax2}] [expr {$ay + $yo}] strap $name]
                }
                lassign [pin_net $b down] net direction
                lassign [dict get $pin b] bx1 bx2 by
                lappend pinlist($r) [list $net $direction [expr {$xc + $bx2}] [expr {$by + $yo}] strap $name]
                lassign [pin_net $g down] net direction
                if {$direction eq "up" || [dict get $pin sided]} {
                    lassign [dict get $pin top_g] gx gy
                    lappend pinlist($r) [list $net $direction [expr {$xc + $gx - 0.3}] [expr {$gy + $yo}] gate_high $name]
                } else {
                    lassign [dict get $pin g] gx gy
                    lappend pinlist($r) [list $net down [expr {$xc + $gx}] [expr {$gy + $yo}] gate $name]
                }
            } else {
                foreach pin [dict get $cell pins] {
                    lassign $pin net direction px py
                    if {[dict exists $cell turned]} {
                        lassign [list $py [expr {-$px}]] px py
                    }
                    if {[dict exists $cell bottom_row]} {
                        set direction up
                    }
                    lappend pinlist($r) [list $net $direction [expr {$xc + $px}] [expr {$py + $yo}] done $name]
                }
            }
            dict set placed $r,$name $cell
        }
        incr r
    }

    # every well needs one routed terminal on its body: the first outer
    # column strap on the body net is taken up to its track. A row of
    # substrate rings needs a vss strap marked + instead, because LVS
    # takes a tie through the substrate alone for an open.
    set r 0
    foreach {row x0 list} $rows {
        set wells [dict create]
        foreach {name -} $list {
            set cell [dict get $placed $r,$name]
            set body [dict get $cell body]
            if {$body in {{} vss}} {
                continue
            }
            foreach pin $pinlist($r) {
                lassign $pin net - - - - owner
                if {$net eq $body && $owner eq $name} {
                    dict set wells $body,[dict get $cell well] 1
                }
            }
        }
        foreach {name -} $list {
            set cell [dict get $placed $r,$name]
            set body [dict get $cell body]
            if {$body in {{} vss} || [dict exists $wells $body,[dict get $cell well]] || ![dict exists $cell rings]} {
                continue
            }
            lassign [dict get [dict get $cell mos] a] - ax2 ay
            lassign [dict get $cell box] - by1 - by2
            lappend pinlist($r) [list $body up [expr {[dict get $cell xc] + $ax2}] [expr {$ay - ($by1 + $by2) / 2.0}] strap $name]
            dict set wells $body,[dict get $cell well] 1
        }
        incr r
    }

    # tracks: a net that rises onto its track must end two tracks below
    # any other net that drops within 0.8 um of it; nets are taken rising
    # only first, then rising and dropping, then dropping only, each on the
    # lowest slot that its constraints allow
    for {set c 0} {$c <= $count} {incr c} {
        set ups($c) {}
        set downs($c) {}
    }
    for {set r 0} {$r < $count} {incr r} {
        foreach pin $pinlist($r) {
            lassign $pin net direction x
            if {$direction eq "up"} {
                lappend ups([expr {$r + 1}]) [list $net $x]
            } else {
                lappend downs($r) [list $net $x]
            }
        }
    }
    set split {}
    for {set c 0} {$c <= $count} {incr c} {
      while 1 {
        set rising [lsort -unique [lmap p $ups($c) {lindex $p 0}]]
        set falling [lsort -unique [lmap p $downs($c) {lindex $p 0}]]
        set below [dict create]
        foreach net [lsort -unique [concat $rising $falling]] {
            dict set below $net {}
            dict set rank $net [expr {($net in $rising) ? (($net in $falling) ? 1 : 0) : 2}]
        }
        foreach up $ups($c) {
            lassign $up low xu
            foreach down $downs($c) {
                lassign $down high xd
                if {$low ne $high && abs($xu - $xd) < 0.8 && $low ni [dict get $below $high]} {
                    dict lappend below $high $low
                }
            }
        }
        set span [dict create]
        foreach pin [concat $ups($c) $downs($c)] {
            lassign $pin net x
            dict lappend span $net $x
            if {[dict exists $buffer_links $net]} {
                dict lappend span $net [dict get $buffer_links $net]
            }
        }
        set order($c) {}
        set last -1
        set previous {}
        while {[llength $order($c)] < [dict size $below]} {
            set pick {}
            dict for {net under} $below {
                if {$net in $order($c) || [llength [lmap m $under {expr {$m in $order($c) ? [continue] : $m}}]] > 0} {
                    continue
                }
                set score [expr {3 * [dict get $rank $net] + [apart $previous $net $span]}]
                if {$pick eq {} || $score < $best} {
                    set pick $net
                    set best $score
                }
            }
            if {$pick eq {}} {
                break
            }
            set at [expr {$last + 1 + [apart $previous $pick $span]}]
            foreach m [dict get $below $pick] {
                set at [expr {max($at, $slot($c,$m) + 2)}]
            }
            set slot($c,$pick) $at
            set last $at
            set previous $pick
            lappend order($c) $pick
        }
        if {[llength $order($c)] == [dict size $below]} {
            break
        }

        # a cycle: the drops of one net that rises and drops go onto a
        # second track of their own, above, joined by the net's link
        set walk {}
        set net [lindex [lmap n [dict keys $below] {expr {$n in $order($c) ? [continue] : $n}}] 0]
        while {$net ni $walk} {
            lappend walk $net
            set net [lindex [lmap m [dict get $below $net] {expr {$m in $order($c) ? [continue] : $m}}] 0]
        }
        set cut {}
        foreach net [lrange $walk [lsearch $walk $net] end] {
            if {[dict get $rank $net] == 1 && [string first : $net] < 0} {
                set cut $net
                break
            }
        }
        if {$cut eq {}} {
            error "channel $c: no track order keeps the drops apart"
        }
        set downs($c) [lmap p $downs($c) {expr {[lindex $p 0] eq $cut ? [list $cut:high [lindex $p 1]] : $p}}]
        lappend split $c $cut
        array unset slot $c,*
      }
        set slots($c) [expr {$last + 1}]
        puts "channel $c: [lmap n $order($c) {list $n $slot($c,$n)}]"
    }

    # heights from the bottom, then shifted onto the anchor
    set y 0.0
    for {set c 0} {$c <= $count} {incr c} {
        set bottom($c) $y
        set y [expr {$y + 0.8 + $slots($c) * $track_pitch}]
        set top($c) $y
        if {$c == $count} {
            break
        }
        set center($c) [expr {$y + 0.8 + $height($c) / 2.0}]
        set y [expr {$y + 1.6 + $height($c)}]
    }
    set shift [expr {$buffer_anchor - $bottom(2)}]
    for {set c 0} {$c <= $count} {incr c} {
        set bottom($c) [expr {$bottom($c) + $shift}]
        set top($c) [expr {$top($c) + $shift}]
        if {$c < $count} {
            set center($c) [expr {$center($c) + $shift}]
        }
        foreach net $order($c) {
            set track($c,$net) [expr {$bottom($c) + 0.7 + $slot($c,$net) * $track_pitch}]
        }
    }

    # place the cells, join neighbouring rings, tie the pins to metal 3
    set r 0
    foreach {row x0 list} $rows {
        set yc $center($r)
        set previous {}
        foreach {name -} $list {
            set cell [dict get $placed $r,$name]
            set xc [dict get $cell xc]
            lassign [dict get $cell box] bx1 by1 bx2 by2
            set yo [expr {$yc - ($by1 + $by2) / 2.0}]
            if {[dict exists $cell turned]} {
                place cds_core_$name $name $xc $yo 90
            } else {
                place cds_core_$name $name $xc $yo
            }
            dict set cell yo $yo
            if {$previous ne {} && [dict get $cell body] ne {} && [dict get $previous body] eq [dict get $cell body]} {
                lassign [dict get $previous ring] - - px2 py2
                set pxc [dict get $previous xc]
                set y [expr {$yc + min($by2 - ($by1 + $by2) / 2.0, [dict get $previous half]) - 0.3}]
                rect li [expr {$pxc + $px2 - 0.1}] [expr {$y - 0.1}] [expr {$xc + $bx1 + 0.1}] [expr {$y + 0.1}]
            }
            dict set cell half [expr {($by2 - $by1) / 2.0}]
            if {[dict exists $cell mos]} {
                set pin [dict get $cell mos]
                lassign [dict get $pin a] - - ay
                if {[dict exists $cell rings]} {
                    set columns [dict get $pin columns]
                    set spots [expr {[llength $columns] > 2 ? [lmap {- odd} $columns {set odd}] : [lrange $columns 0 0]}]
                    foreach xt [lsearch -all -inline -not $spots {}] {
                        to_ring [list [expr {$xc + $xt}] [expr {$yo + $ay}]]
                    }
                }
            }
            dict set placed $r,$name $cell
            set previous $cell
        }
        foreach pin $pinlist($r) {
            lassign $pin net direction x dy how
            set y [expr {$yc + $dy}]
            switch -- $how {
                strap { stack m2 m3 $x $y }
                gate { gate_up [list $x $y] }
                gate_high {
                    gate_up [list $x $y]
                    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.5}] [expr {$y + 0.13}]
                }
            }
        }

        # n-wells: one over each run of devices on the same well
        set run {}
        foreach {name -} [concat $list {{} {}}] {
            set cell [expr {$name eq {} ? {} : [dict get $placed $r,$name]}]
            set body [expr {$cell eq {} ? {} : [dict get $cell body]}]
            if {$run ne {} && ($body ne [lindex $run 0] || $name eq {})} {
                lassign $run well first last half
                set x1 [expr {[dict get $first xc] + [lindex [dict get $first ring] 0] - 0.27}]
                set x2 [expr {[dict get $last xc] + [lindex [dict get $last ring] 2] + 0.27}]
                rect nwell $x1 [expr {$yc - $half - 0.27}] $x2 [expr {$yc + $half + 0.27}]
                set run {}
            }
            if {$body ni {{} vss}} {
                set half [dict get $cell half]
                if {$run eq {}} {
                    set run [list $body $cell $cell $half]
                } else {
                    set run [list $body [lindex $run 1] $cell [expr {max([lindex $run 3], $half)}]]
                }
            }
        }
        incr r
    }

    # metal 3 from every pin to its track
    set verticals {}
    set reach [dict create]
    for {set r 0} {$r < $count} {incr r} {
        foreach pin $pinlist($r) {
            lassign $pin net direction x dy
            set y [expr {$center($r) + $dy}]
            set c [expr {$direction eq "up" ? $r + 1 : $r}]
            if {$direction eq "down" && [info exists track($c,$net:high)]} {
                set net $net:high
            }
            set yt $track($c,$net)
            vwire m3 $x $y $yt 0.42
            stack m2 m3 $x $yt
            lappend verticals [list $net $x [expr {min($y, $yt)}] [expr {max($y, $yt)}]]
            dict lappend reach $c,$net $x
        }
    }

    # link columns on metal 4 for nets on more than one track, and for
    # nets that reach the supply trunks or Y
    global y_vss y_vdd
    lassign [dict get $::caps y] - y_y
    set extra [dict create vss $y_vss vdd $y_vdd inp $y_y out [expr {$::column_y - 2.2}]]
    set obstacles [list [list 97.085 -3.0 61.5 0.3] [list 97.085 -3.8 -2.2 0.8]]
    set links [dict create]
    set spread [dict create]
    dict for {key xs} $reach {
        dict lappend spread [lindex [split [lindex [split $key ,] 1] :] 0] $key
    }
    set wanted $buffer_links
    dict for {net keys} $spread {
        if {([llength $keys] > 1 || [dict exists $extra $net]) && ![dict exists $wanted $net]} {
            if {$net ni [lmap {- n} $split {set n}]} {
                error "net $net needs a link column"
            }
            set xs [concat {*}[lmap key $keys {dict get $reach $key}]]
            dict set wanted $net [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        }
    }
    foreach {net want} $wanted {
        set ys {}
        set channels {}
        set keys {}
        foreach key [dict get $spread $net] {
            lassign [split $key ,] c name
            lappend ys $track($c,$name)
            lappend channels $c
            lappend keys $key
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {[dict exists $extra $net]} {
            set e [dict get $extra $net]
            set low [expr {min($low, $e)}]
            set high [expr {max($high, $e)}]
        }
        set x1 -1e9
        set x2 1e9
        foreach c $channels {
            set x1 [expr {max($x1, [lindex $buffer_spans [expr {2 * $c}]] + 0.5)}]
            set x2 [expr {min($x2, [lindex $buffer_spans [expr {2 * $c + 1}]] - 0.5)}]
        }
        set found {}
        for {set step 0} {$step < 400 && $found eq {}} {incr step} {
            set x [expr {$want + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]
            if {$x < $x1 || $x > $x2} {
                continue
            }
            set clear 1
            foreach obstacle $obstacles {
                lassign $obstacle ox oy1 oy2 half
                if {abs($x - $ox) < $half + 0.25 + 0.35 && $oy1 < $high + 0.6 && $oy2 > $low - 0.6} {
                    set clear 0
                    break
                }
                if {[dict exists $extra $net]} {
                    set e [dict get $extra $net]
                    if {abs($x - $ox) < $half + 0.8 + 0.35 && $oy1 < $e + 1.2 && $oy2 > $e - 1.2} {
                        set clear 0
                        break
                    }
                }
            }
            foreach yt $ys {
                foreach vertical $verticals {
                    lassign $vertical other vx vy1 vy2
                    if {abs($x - $vx) < 0.8 && $vy1 < $yt + 0.85 && $vy2 > $yt - 0.85} {
                        set clear 0
                        break
                    }
                }
            }
            if {$clear} {
                set found $x
            }
        }
        if {$found eq {}} {
            error "no room for the $net link"
        }
        dict set links $net [list $found $low $high]
        lappend obstacles [list $found $low $high 0.25]
        if {[dict exists $extra $net]} {
            set e [dict get $extra $net]
            lappend obstacles [list $found [expr {$e - 0.8}] [expr {$e + 0.8}] 0.8]
        }
        vwire m4 $found $low $high 0.4
        foreach yt $ys key $keys {
            stack m2 m4 $found $yt
            dict lappend reach $key $found
        }
        if {$net in {vss vdd inp}} {
            stack m4 m5 $found [dict get $extra $net]
        }
    }

    # metal 2 tracks; close landings of one net are bridged
    dict for {key xs} $reach {
        lassign [split $key ,] c net
        set yt $track($c,$net)
        set xs [lsort -real $xs]
        hwire m2 $yt [lindex $xs 0] [expr {max([lindex $xs end], [lindex $xs 0] + 0.5)}] 0.26
        foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
            if {$x2 - $x1 < 0.8} {
                rect m2 [expr {$x1 - 0.15}] [expr {$yt - 0.2}] [expr {$x2 + 0.15}] [expr {$yt + 0.2}]
            }
        }
    }
    foreach net {inn bias} {
        foreach key [dict keys $reach *,$net] {
            set c [lindex [split $key ,] 0]
            dict set ports $net [list [tcl::mathfunc::min {*}[dict get $reach $key]] $track($c,$net)]
        }
    }

    set buffer [dict create links $links ports $ports \
        box [list 0.0 $bottom(0) 197.0 $top($count)]]
}

# Capacitor array

# Cc (ten units) and Co (one unit) in three columns of five: Co in the
# centre with Cc all round it, so both have their centroid there, and
# dummies in the corners. Bottom plates (metal 3) of Cc are bridged to
# each other. The top plate contact is a narrow strip down the middle,
# because Magic counts metal 4 over the bottom plate as extra capacitance
# beside the device's own. Top plates reach metal 5 through metal 4 tabs
# in the gaps between rows, as a via 4 cannot sit on the plate contact:
# X runs along the gaps below row 1 and above row 3 and down both sides,
# Y leaves Co along the gap below it.
proc draw_caps {ax ay} {
    global caps
    generate cds_core_mim sky130_fd_pr__cap_mim_m3_1 {w 22.2 l 22.2 ccov 10}
    load cds_core
    set half_x 12.03
    set half_y 11.3
    set pitch_x 25.6
    set pitch_y 26.0
    for {set r 0} {$r < 5} {incr r} {
        for {set c 0} {$c < 3} {incr c} {
            set x [expr {$ax + $half_x + $c * $pitch_x}]
            set y [expr {$ay + $half_y + $r * $pitch_y}]
            place cds_core_mim cap_${r}_$c $x $y
            dict set center $r,$c [list $x $y]
        }
    }
    set gap [lmap r {0 1 2 3} {expr {$ay + $half_y + ($r + 0.5) * $pitch_y}}]
    set left [expr {$ax}]
    set right [expr {$ax + 2 * $pitch_x + 2 * $half_x}]
    set low [expr {$ay - 3}]
    set high [expr {$ay + 4 * $pitch_y + 2 * $half_y + 3}]

    # Cc bottom plates
    foreach {r1 c1 r2 c2} {1 0 1 1  1 1 1 2  3 0 3 1  3 1 3 2  1 0 2 0  2 0 3 0
                           1 2 2 2  2 2 3 2  0 1 1 1  3 1 4 1} {
        lassign [dict get $center $r1,$c1] x1 y1
        lassign [dict get $center $r2,$c2] x2 y2
        if {$r1 == $r2} {
            rect m3 [expr {$x1 + 11}] [expr {$y1 - 2}] [expr {$x2 - 11}] [expr {$y1 + 2}]
        } else {
            rect m3 [expr {$x1 - 2}] [expr {$y1 + 10}] [expr {$x1 + 2}] [expr {$y2 - 10}]
        }
    }

    # dummies: both plates joined, bottom plates to vss strips above and below
    foreach rc {0,0 0,2 4,0 4,2} {
        lassign [split $rc ,] r c
        lassign [dict get $center $r,$c] x y
        rect m4 [expr {$x - 1.0}] [expr {$y - 2}] [expr {$x + 11.8}] [expr {$y + 2}]
        vwire m3 $x $y [expr {$r == 0 ? $low : $high}] 3
    }
    hwire m3 $low $left $right 1.2
    hwire m3 $high $left $right 1.2

    # top plate tabs: unit, gap above (1) or below (0)
    foreach {r c up} {0 1 1  1 0 0  1 1 0  1 2 0  3 0 1  3 1 1  3 2 1  4 1 0  2 0 0  2 2 1  2 1 0} {
        lassign [dict get $center $r,$c] x y
        set g [lindex $gap [expr {$up ? $r : $r - 1}]]
        set vx [expr {$x - 0.7}]
        rect m4 [expr {$vx - 0.8}] [expr {$up ? $y + 10.5 : $g - 0.8}] [expr {$vx + 0.8}] [expr {$up ? $g + 0.8 : $y - 10.5}]
        stack m4 m5 $vx $g
        dict set tab $r,$c [list $vx $g]
    }
    set x_left [expr {$left - 3}]
    set x_right [expr {$right + 3}]
    set x_out [expr {$right + 8}]
    lassign [dict get $tab 1,2] x_far
    hwire m5 [lindex $gap 0] $x_left $x_far 1.6
    hwire m5 [lindex $gap 3] $x_left $x_out 1.6
    hwire m5 [lindex $gap 1] $x_left [lindex [dict get $tab 2,0] 0] 1.6
    hwire m5 [lindex $gap 2] [lindex [dict get $tab 2,2] 0] $x_right 1.6
    vwire m5 $x_left [lindex $gap 0] [lindex $gap 3] 1.6
    vwire m5 $x_right [lindex $gap 2] [lindex $gap 3] 1.6
    hwire m5 [lindex $gap 1] [lindex [dict get $tab 2,1] 0] $x_out 1.6

    # Co bottom plate: vref up the gap between columns 1 and 2
    lassign [dict get $center 2,1] x y
    set x_ref [expr {$x + $half_x + 0.77}]
    rect m4 [expr {$x + 11.6}] [expr {$y - 1}] $x_ref [expr {$y + 1}]
    vwire m4 $x_ref $y $high 0.6

    # Cc bottom plates out to the left on row 2
    lassign [dict get $center 2,0] x y
    set x_in [expr {$x_left - 3}]
    hwire m3 $y [expr {$x - 10}] $x_in 3

    set caps [dict create x [list $x_out [lindex $gap 3]] y [list $x_out [lindex $gap 1]] \
        vref [list $x_ref $high] in [list $x_in $y] vss_low $low vss_high $high \
        box [list $x_in $low $x_out $high]]
}

# Floor plan
set column_x 163.0
set column_y 60.0
puts "cds_core: capacitor array"
draw_caps 6 3
puts "cds_core: R0 string"
draw_string 98 62
puts "cds_core: tap column, decoder and clamp driver"
draw_taps $column_x $column_y
draw_decoder $column_x $column_y
draw_driver $column_x
draw_clamp 89.5 97
set y_vss -3.0
set y_vdd -6.4
puts "cds_core: buffer"
draw_buffer
puts "cds_core: wiring and ports"

# Tap wires: out of the string on metal 2, down or up a metal 3 column of
# their own, across on metal 4 onto the switch sources
set exit_x [lindex [dict get $string taps 0] 0]
foreach code [range 0 15] {
    lassign [dict get $string taps $code] x1 y1
    lassign [dict get $taps entries $code] x2 y2
    set column [expr {$exit_x + 0.8 + $code * 0.8}]
    hwire m2 $y1 $x1 $column 0.26
    stack m2 m3 $column $y1
    vwire m3 $column $y1 $y2 0.42
    stack m3 m4 $column $y2
    hwire m4 $y2 $column $x2 0.3
    stack m2 m4 $x2 $y2
}

# X: Cc top plates to the string's first unit and the clamp switch
lassign [dict get $caps x] x_cap y_cap
lassign [dict get $string x] x_head y_head
lassign [dict get $clamp b] x_drain y_drain
set x_x 93.6
hwire m5 $y_cap $x_cap $x_x 1.6
vwire m5 $x_x $y_drain $y_cap 1.6
stack m2 m5 $x_x $y_head
stack m2 m5 $x_x $y_drain
hwire m2 $y_head $x_x $x_head 0.3
contact via1 $x_head $y_head
hwire m2 $y_drain $x_drain $x_x 0.3

# clamp_on: along the top on metal 4, down to the clamp gate on metal 3
lassign [dict get $taps clamp_on] x1 y1
lassign [dict get $clamp g] gx gy
gate_up [list $gx $gy]
hwire m4 $y1 $gx $x1 0.3
vwire m3 $gx $gy $y1 0.42
contact via3 $gx $y1

# vref: Co bottom plate, clamp source and reset source on a metal 4 trunk
lassign [dict get $caps vref] x_ref y_ref
set y_trunk [expr {[dict get $taps top] + 3.2}]
lassign [dict get $clamp a] xa ya
set reset [dict get $taps reset]
lassign [dict get $reset a] xr yr
set x_drop [expr {$column_x - 2.5}]
hwire m2 $yr $xr $x_drop 0.26
stack m2 m4 $x_drop $yr
vwire m4 $x_drop $yr $y_trunk 0.6
vwire m4 $x_ref $y_ref $y_trunk 0.6
hwire m4 $y_trunk $x_ref $x_drop 0.6
stack m2 m3 $xa $ya
vwire m3 $xa $ya $y_trunk 0.42
contact via3 $xa $y_trunk

# Y: Co top plate along the bottom of the string to the y bus
lassign [dict get $caps y] x_cap y_cap
set x_bus [dict get $taps y_bus]
set y_low [expr {$column_y - 2.5}]
hwire m5 $y_cap $x_cap $x_bus 1.6
vwire m5 $x_bus $y_cap $y_low 1.6
stack m3 m5 $x_bus $y_low
vwire m3 $x_bus $y_low $column_y 0.4

# Buffer output to the well strip of the tap switches
set links [dict get $buffer links]
lassign [dict get $links out] x_out - y_out
set y_well [expr {$column_y - 2.2}]
set x_well [expr {$column_x - 3.285}]
rect li [expr {$x_well - 0.085}] [expr {$y_well - 0.2}] [expr {$x_well + 0.085}] [expr {$y_well + 1.2}]
stack li m4 $x_well $y_well
hwire m4 $y_well $x_well $x_out 0.5

# Supplies: vss and vdd trunks on metal 5 below the core, a second vdd
# trunk above the tap column, joined down the right edge
set x_left -2.0
set x_right 199.0
set y_top 153.0
hwire m5 $y_vss $x_left [expr {$x_right - 3.5}] 1.6
hwire m5 $y_vdd $x_left $x_right 1.6
hwire m5 $y_top 158.0 $x_right 1.6
vwire m5 $x_right $y_vdd $y_top 1.6

# vss: capacitor dummies, string ring, clamp switch ring, tap column rail
set y_low [dict get $caps vss_low]
set y_high [dict get $caps vss_high]
hwire m3 $y_low 1.0 10.0 1.2
hwire m3 $y_high 1.0 10.0 1.2
stack m3 m4 1.5 $y_low
stack m3 m4 1.5 $y_high
vwire m4 1.5 $y_low $y_high 0.6
stack m3 m5 8.0 $y_low
vwire m5 8.0 $y_vss $y_low 1.6
lassign [dict get $string ring] rx1 ry1 rx2 ry2
lassign [dict get $clamp ring] cx1 cy1 cx2 cy2
hwire m1 [expr {$cy2 - 0.085}] [expr {$cx1 + 1.5}] $rx1 0.23
stack m1 m4 [expr {$rx1 + 0.085}] [expr {$ry1 + 0.5}]
vwire m4 [expr {$rx1 + 0.085}] $y_vss [expr {$ry1 + 0.5}] 0.6
stack m4 m5 [expr {$rx1 + 0.085}] $y_vss
set vss_x [dict get $taps vss_x]
set vdd_x [dict get $taps vdd_x]
set bottom [dict get $taps decoder_bottom]
vwire m1 $vss_x 0.0 $bottom 0.26
stack m1 m5 $vss_x 0.0
vwire m5 $vss_x $y_vss 0.0 1.6

# vdd: tap column rail at both ends, deep n-well ring
vwire m1 $vdd_x -0.5 $bottom 0.26
stack m1 m4 $vdd_x -0.5
vwire m4 $vdd_x $y_vdd -0.5 0.6
stack m4 m5 $vdd_x $y_vdd
vwire m1 $vdd_x [dict get $taps driver_top] [expr {$y_top - 1.5}] 0.26
stack m1 m5 $vdd_x [expr {$y_top - 1.5}]
vwire m5 $vdd_x [expr {$y_top - 1.5}] $y_top 1.6
set y_ring [expr {$column_y + 16 * $slice_pitch + 3.63}]
stack li m5 $column_x $y_ring
vwire m5 $column_x $y_ring $y_top 1.6

# Ports
label_port vdd m5 170.0 [expr {$y_vdd - 0.8}] 172.0 [expr {$y_vdd + 0.8}]
label_port vss m5 170.0 [expr {$y_vss - 0.8}] 172.0 [expr {$y_vss + 0.8}]
lassign [dict get $caps in] x y
label_port in m3 $x [expr {$y - 1.5}] [expr {$x + 1.0}] [expr {$y + 1.5}]
label_port buf_out m4 [expr {$x_out + 1.0}] [expr {$y_well - 0.25}] [expr {$x_out + 2.0}] [expr {$y_well + 0.25}]
lassign [dict get $buffer ports inn] x y
label_port buf_fb m2 $x [expr {$y - 0.13}] [expr {$x + 0.5}] [expr {$y + 0.13}]
lassign [dict get $taps clamp] x y
label_port clamp m4 [expr {$x - 0.6}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
set bus [dict get $taps bus]
foreach index {3 2 1 0} {
    set x [dict get $bus trim\[$index\]]
    vwire m3 $x 0.0 $bottom 0.3
    label_port trim\[$index\] m3 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 0.6
}
hwire m4 $y_trunk 60.0 [expr {$x_ref + 0.3}] 0.6
label_port vref m4 60.0 [expr {$y_trunk - 0.3}] 61.0 [expr {$y_trunk + 0.3}]
lassign [dict get $buffer ports bias] x y
label_port bias m2 $x [expr {$y - 0.13}] [expr {$x + 0.5}] [expr {$y + 0.13}]

save cds_core
gds write cds_core
puts "cds_core: wrote [file join $out cds_core.gds]"
