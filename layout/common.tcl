# Layout helpers

# All coordinates are in microns.
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Manhattan path through a list of points
proc draw_path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# One cut centred at x y, drawn by the kit with its enclosures
proc cut {kind x y} {
    set half [expr {[dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18} $kind] / 2.0}]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

# Cuts from one layer up to another, with pads on the metals between
proc via {from to x y} {
    set layers {li m1 m2 m3 m4 m5}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    for {set index $first} {$index < $last} {incr index} {
        cut [lindex {mcon via1 via2 via3 via4} $index] $x $y
        set layer [lindex $layers [expr {$index + 1}]]
        if {$index + 1 < $last && $layer in {m3 m4}} {
            rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

# Label a port on a metal rectangle
proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Draw a kit device into a cell of its own, once, and read back its
# shapes: a dict from layer to rectangles, each {x1 y1 x2 y2}
proc kit_device {cell generator parameters} {
    global kit_shapes
    if {[info exists kit_shapes($cell)]} {
        return $kit_shapes($cell)
    }
    select clear
    set top [cellname list self]
    load $cell -silent
    box 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
    save $cell
    set shapes [dict create]
    set handle [open $cell.mag r]
    while {[gets $handle line] >= 0} {
        regexp {^<< (\S+) >>} $line -> layer
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * 0.005}}]
        }
    }
    close $handle
    load $top
    return [set kit_shapes($cell) $shapes]
}

# Place a cell with its origin at x y (orientation as getcell takes it)
proc place {cell name x y {orientation 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell {*}[expr {$orientation eq "0" ? "" : $orientation}] child 0 0
    identify $name
}

# Draw a kit MOS once and note its contact columns {x y1 y2}, gate
# contacts {x y} and guard ring {x1 y1 x2 y2}
proc mos {cell generator w l nf {extra {}}} {
    global pins
    set shapes [kit_device $cell sky130_fd_pr__$generator [concat [list w $w l $l nf $nf] $extra]]
    set type [string index $generator 0]
    set columns [lmap r [dict get $shapes ${type}diffc] {
        list [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] [lindex $r 1] [lindex $r 3]
    }]
    set gates [lmap r [dict get $shapes polycont] {
        list [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]
    }]
    set ring [dict get $shapes [dict get {n psubdiffcont p nsubdiffcont} $type]]
    set bounds {}
    foreach index {0 1 2 3} pick {min min max max} {
        lappend bounds [tcl::mathfunc::$pick {*}[lmap r $ring {lindex $r $index}]]
    }
    set pins($cell) [dict create columns [lsort -real -index 0 $columns] gates [lsort -real -index 0 $gates] ring $bounds]
}

# A point of a cell placed at x y, turned clockwise by 90 or not
proc turn {x y orientation px py} {
    if {$orientation eq "90"} {
        return [list [expr {$x + $py}] [expr {$y - $px}]]
    }
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

# Place a device and keep its pins in the top cell's coordinates:
# column i as {x1 y1 x2 y2} from its lower end to its upper end (as
# drawn), gate i as {x y}, and the ring
proc put {cell name x y {orientation 0}} {
    global pins at
    place $cell $name $x $y $orientation
    set columns [lmap c [dict get $pins($cell) columns] {
        lassign $c px y1 y2
        concat [turn $x $y $orientation $px $y1] [turn $x $y $orientation $px $y2]
    }]
    set gates [lmap g [dict get $pins($cell) gates] {turn $x $y $orientation {*}$g}]
    lassign [concat {*}[lmap {px py} [dict get $pins($cell) ring] {turn $x $y $orientation $px $py}]] ax ay bx by
    set at($name) [dict create c $columns g $gates ring [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]]
}

# A point on column i of a placed device, t from its lower end (0) to
# its upper end (1)
proc col {name i {t 0.5}} {
    global at
    lassign [lindex [dict get $at($name) c] $i] x1 y1 x2 y2
    return [list [expr {$x1 + $t * ($x2 - $x1)}] [expr {$y1 + $t * ($y2 - $y1)}]]
}

proc gate {name i} {
    global at
    return [lindex [dict get $at($name) g] $i]
}

proc ring {name} {
    global at
    return [dict get $at($name) ring]
}

# Substrate tap ring with metal 1 over it
proc tap_ring {x1 y1 x2 y2} {
    foreach {bx1 by1 bx2 by2} [list $x1 $y1 $x2 [expr {$y1 + 0.17}] $x1 [expr {$y2 - 0.17}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.17}] $y2 [expr {$x2 - 0.17}] $y1 $x2 $y2] {
        box [um $bx1] [um $by1] [um $bx2] [um $by2]
        sky130::subconn_draw
        rect m1 [expr {$bx1 - 0.1}] [expr {$by1 - 0.1}] [expr {$bx2 + 0.1}] [expr {$by2 + 0.1}]
        set along [expr {$bx2 - $bx1 > $by2 - $by1}]
        for {set d 0.6} {$d < ($along ? $bx2 - $bx1 : $by2 - $by1) - 0.5} {set d [expr {$d + 1.0}]} {
            cut mcon [expr {$along ? $bx1 + $d : ($bx1 + $bx2) / 2.0}] [expr {$along ? ($by1 + $by2) / 2.0 : $by1 + $d}]
        }
    }
}

# A trunk on metal 4 at y, with a metal 3 drop from each pin: a pin is a
# key of the global pin table (NAME, taken as NAME.net, or NAME.PIN) or
# a point {x y layer}, where layer end only extends the trunk
proc net {name y args} {
    global pin
    set xs {}
    foreach key $args {
        if {[llength $key] > 1} {
            lassign $key x py layer
        } else {
            lassign [dict get $pin [expr {[string match *.* $key] ? $key : "$key.$name"}]] x py layer
        }
        lappend xs $x
        if {$layer eq "end"} {
            continue
        } elseif {$layer ne "m3"} {
            via {*}[expr {$layer eq "m4" ? "m3 m4" : "$layer m3"}] $x $py
        }
        draw_path m3 0.3 [list $x $py $x $y]
        via m3 m4 $x $y
    }
    draw_path m4 0.3 [list [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y]
}
