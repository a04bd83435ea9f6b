# CDS core layout

# Trim string: units from X to the tap of each code, code 0 first, and
# the units in the whole string
set tap_units {58 61 64 67 70 73 76 79 82 87 92 97 102 107 110 116}
set total_units 116

set root [pwd]
source [file join $root layout common.tcl]
set out [file join $root build layout]
file mkdir $out
foreach old [glob -nocomplain -directory $out *.mag *.gds] {
    file delete $old
}
cd $out
drc off
snap internal
tech unlock *
load cds_core -silent

# R0 string

# Units lie turned along lanes of 2.1 um, so that every other lane is level
# with a tap slice and each tap runs straight across to its switch on
# metal 3. Columns 1 and 5 hold the 58 units ahead of the first tap, one
# column either side of the tapped units in columns 2 to 4, which take up
# to six units between two slices, with a ring of dummies round the whole
# array. The sites below are in string order, as {column lane}.
proc draw_string {} {
    global tap_units total_units x_sw y_tap pitch string
    kit_device cds_core_unit sky130_fd_pr__res_high_po_1p41 {l 0.56 guard 0}
    set x0 [expr {$x_sw + 10.6}]
    set sites {}
    for {set lane 3} {$lane <= 30} {incr lane} {
        lappend sites [list 5 $lane]
    }
    for {set lane 30} {$lane >= 1} {incr lane -1} {
        lappend sites [list 1 $lane]
    }
    lappend sites {1 0} {2 0} {2 1} {2 2} {2 3} {2 4} {3 4} {3 5} {2 5} {2 6} {2 7} {2 8} \
        {3 8} {3 9} {2 9} {2 10} {2 11} {2 12} {3 12} {3 13} {2 13} {2 14} {2 15} {2 16}
    for {set lane 16} {$lane < 24} {incr lane 4} {
        lappend sites [list 3 $lane] [list 4 $lane] [list 4 [expr {$lane + 1}]] [list 3 [expr {$lane + 1}]] [list 2 [expr {$lane + 1}]] \
            [list 2 [expr {$lane + 2}]] [list 3 [expr {$lane + 2}]] [list 4 [expr {$lane + 2}]] [list 4 [expr {$lane + 3}]] [list 3 [expr {$lane + 3}]]
    }
    lappend sites {3 24} {4 24} {4 25} {3 25} {3 26} {4 26} {4 27} {3 27} {3 28} {4 28} \
        {4 29} {3 29} {3 30} {4 30}
    if {[llength $sites] != $total_units} {
        error "the string has [llength $sites] sites for $total_units units"
    }

    # units and dummies
    for {set column 0} {$column <= 6} {incr column} {
        for {set lane -1} {$lane <= 32} {incr lane} {
            place cds_core_unit r_${column}_[expr {$lane + 1}] [expr {$x0 + 5.32 * $column}] [expr {$y_tap + 2.1 * $lane}] 90
        }
    }

    # series joints: along a lane between facing heads, or across to the
    # next lane at the side where the unit ends; the one jump back from
    # column 5 to column 1 runs on metal 2 in the gap above its lane
    set side 1
    foreach this [lrange $sites 0 end-1] next [lrange $sites 1 end] {
        lassign $this c1 l1
        lassign $next c2 l2
        set x [expr {$x0 + 5.32 * $c1}]
        set y [expr {$y_tap + 2.1 * $l1}]
        set out [expr {-$side}]
        if {$l1 == $l2 && $c2 == $c1 + $out} {
            rect m1 [expr {$x + $out * 1.8}] [expr {$y - 0.65}] [expr {$x + $out * 3.52}] [expr {$y + 0.65}]
        } elseif {$c1 == $c2 && abs($l2 - $l1) == 1} {
            rect m1 [expr {$x + $out * 0.5}] $y [expr {$x + $out * 2.05}] [expr {$y_tap + 2.1 * $l2}]
            set side $out
        } elseif {$l1 == $l2} {
            set x2 [expr {$x0 + 5.32 * $c2 - $out * 1.28}]
            via m1 m2 [expr {$x + $out * 1.28}] $y
            via m1 m2 $x2 $y
            draw_path m2 0.3 [list [expr {$x + $out * 1.28}] $y [expr {$x + $out * 1.28}] [expr {$y + 1.05}] $x2 [expr {$y + 1.05}] $x2 $y]
        } else {
            error "sites $this and $next do not join"
        }
        dict set entry $next [list [expr {$x0 + 5.32 * $c2 + $side * 1.28}] [expr {$y_tap + 2.1 * $l2}]]
    }
    set last [list [expr {$x0 + 5.32 * $c2 - $side * 1.28}] [expr {$y_tap + 2.1 * $l2}]]

    # dummies: heads shorted on metal 1 to the ring, the pairs inside the
    # array through metal 2
    set ring [list [expr {$x0 - 3.6}] [expr {$y_tap - 4.05}] [expr {$x0 + 35.52}] [expr {$y_tap + 69.15}]]
    foreach {c1 l1 c2 l2} {0 -1 0 32  6 -1 6 32  0 -1 6 -1  0 31 6 32  3 -1 6 2  3 -1 4 3
            4 -1 4 15  3 6 4 7  3 10 4 11  3 14 4 15  2 19 2 20  2 23 2 32} {
        rect m1 [expr {$x0 + 5.32 * $c1 - 2.33}] [expr {$y_tap + 2.1 * $l1 - 0.655}] \
            [expr {$x0 + 5.32 * $c2 + 2.33}] [expr {$y_tap + 2.1 * $l2 + 0.655}]
    }
    # the dummy pair in column 2 reaches the block above on metal 2
    set x [expr {$x0 + 10.64}]
    foreach lane {19.5 23.5} {
        via m1 m2 $x [expr {$y_tap + 2.1 * $lane}]
    }
    draw_path m2 0.3 [list $x [expr {$y_tap + 40.95}] $x [expr {$y_tap + 49.35}]]
    foreach y [list [expr {$y_tap - 2.1}] [expr {$y_tap + 67.2}]] {
        draw_path m1 0.3 [list [lindex $ring 0] $y [lindex $ring 2] $y]
    }
    tap_ring {*}$ring

    # taps: straight across to the slice on metal 3
    foreach units $tap_units code [lsearch -all $tap_units *] {
        if {$units < $total_units} {
            lassign [dict get $entry [lindex $sites $units]] x y
        } else {
            lassign $last x y
        }
        if {abs($y - $y_tap - $code * $pitch) > 0.01} {
            error "the tap of code $code lands off its slice"
        }
        via m1 m3 $x $y
        draw_path m3 0.3 [list $x $y [expr {$x_sw + 2.2}] $y]
    }

    lassign [lindex $sites 0] column lane
    set string [dict create x [list [expr {$x0 + 5.32 * $column + 1.28}] [expr {$y_tap + 2.1 * $lane}]] ring $ring]
}

# Capacitor array

# Cc (ten units) and Co (one unit) in three columns of five: Co in the
# centre with Cc all round it, so that both have their centroid there,
# and dummies in the corners. Each top plate has a metal 4 tab into the
# gap above or below its row, where metal 5 joins them: X along the
# gaps and down the left edge, Y from Co along the gap below it to the
# right. Co's bottom plate leaves as vref up the gap between the middle
# and the right column.
proc draw_caps {} {
    global caps
    kit_device cds_core_mim sky130_fd_pr__cap_mim_m3_1 {w 22.2 l 22.2 ccov 10}
    set y0 10.0
    foreach r {0 1 2 3 4} {
        foreach c {0 1 2} {
            set x [expr {12.03 + 25.6 * $c}]
            set y [expr {$y0 + 11.3 + 26.0 * $r}]
            place cds_core_mim cap_${r}_$c $x $y
            dict set center $r,$c [list $x $y]
        }
    }
    set gap [lmap g {0 1 2 3} {expr {$y0 + 24.3 + 26.0 * $g}}]
    set top [expr {$y0 + 130.6}]

    # Cc bottom plates (in)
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
    lassign [dict get $center 2,0] x y
    rect m3 [expr {$x - 10}] [expr {$y - 1.5}] -6.0 [expr {$y + 1.5}]
    dict set caps in [list -6.0 $y]

    # dummies: plates joined, bottom plates to vss lines below and above
    foreach rc {0,0 0,2 4,0 4,2} {
        lassign [dict get $center $rc] x y
        rect m4 [expr {$x - 1.0}] [expr {$y - 2}] [expr {$x + 11.6}] [expr {$y + 2}]
        draw_path m3 3.0 [list $x $y $x [expr {[string index $rc 0] ? $top + 2 : $y0 - 2}]]
    }
    draw_path m3 1.2 [list -1.0 [expr {$y0 - 2}] 76.0 [expr {$y0 - 2}]]
    draw_path m3 1.2 [list -1.0 [expr {$top + 2}] 76.0 [expr {$top + 2}]]

    # top plate tabs: unit and the gap it reaches
    foreach {rc g} {0,1 0  1,0 0  1,1 0  1,2 0  2,0 1  2,1 1  2,2 2  3,0 2  3,1 2  3,2 2  4,1 3} {
        lassign [dict get $center $rc] x y
        set x [expr {$x - 0.73}]
        set yg [lindex $gap $g]
        if {$y > $yg} {
            rect m4 [expr {$x - 0.8}] [expr {$yg - 0.8}] [expr {$x + 0.8}] [expr {$y - 10.5}]
        } else {
            rect m4 [expr {$x - 0.8}] [expr {$y + 10.5}] [expr {$x + 0.8}] [expr {$yg + 0.8}]
        }
        via m4 m5 $x $yg
        dict set tab $rc $x
    }

    # X on metal 5, Y beside it in the gap below Co
    set x_left -3.0
    draw_path m5 1.6 [list [dict get $tab 0,1] [lindex $gap 0] $x_left [lindex $gap 0] $x_left [lindex $gap 3] [dict get $tab 4,1] [lindex $gap 3]]
    draw_path m5 1.6 [list [dict get $tab 1,2] [lindex $gap 0] $x_left [lindex $gap 0]]
    draw_path m5 1.6 [list $x_left [lindex $gap 1] [dict get $tab 2,0] [lindex $gap 1]]
    draw_path m5 1.6 [list $x_left [lindex $gap 2] 76.0 [lindex $gap 2]]
    draw_path m5 1.6 [list [dict get $tab 2,1] [lindex $gap 1] 76.0 [lindex $gap 1]]

    # vref from Co's bottom plate
    lassign [dict get $center 2,1] x y
    set x_ref [expr {$x + 12.8}]
    rect m4 [expr {$x + 11.6}] [expr {$y - 1}] [expr {$x_ref + 0.3}] [expr {$y + 1}]
    draw_path m4 0.6 [list $x_ref $y $x_ref [lindex $gap 3] 76.0 [lindex $gap 3]]

    dict set caps x [list 76.0 [lindex $gap 2]]
    dict set caps y [list 76.0 [lindex $gap 1]]
    dict set caps vref [list 76.0 [lindex $gap 3]]
    dict set caps vss [list [expr {$y0 - 2}] [expr {$top + 2}]]
}

# Tap column

# Switch x_sw: slices of 4.2 um, the decoder below, then the tap
# switches of codes 0 to 15 and the Co reset switch in the isolated
# p-well, then the clamp driver. A slice holds its gate on the left: the
# NMOS next to the vss rail, the PMOS next to the vdd rail, with the
# inputs on metal 2 below (a) and above (b) the slice centre and the
# output at the centre. The buses run on metal 3 further left.
set x_sw 103.0
set y_tap 55.0
set pitch 4.2
set x_n [expr {$x_sw - 9.815}]
set x_p [expr {$x_sw - 6.915}]
set y_reset [expr {$y_tap + 16 * $pitch}]
set buses {trim[0] trim[1] trim[2] trim[3] trim_n[0] trim_n[1] trim_n[2] trim_n[3]
    a_n[0] a_n[1] a_n[2] a_n[3] b_n[0] b_n[1] b_n[2] b_n[3]}
foreach name $buses index [lsearch -all $buses *] {
    dict set bus $name [expr {$x_sw - 23.2 + 0.7 * $index}]
}

mos cds_core_switch nfet_01v8 5 0.15 4 {viadrn -25 viasrc +25}
mos cds_core_reset nfet_01v8 2 0.15 1
mos cds_core_clamp nfet_01v8 5 0.15 2
foreach {kind p n} {nor {2 2} {0.5 2} nand {1 2} {1 2} inv {1 1} {0.5 1} drive {3 2} {1.5 2}} {
    mos cds_core_${kind}_p pfet_01v8 [lindex $p 0] 0.15 [lindex $p 1]
    mos cds_core_${kind}_n nfet_01v8 [lindex $n 0] 0.15 [lindex $n 1]
}

# One gate in a slice: columns of the PMOS and NMOS on vdd (via the
# ring) and on the output, as nor, nand, inv and drive are drawn
proc gate_slice {kind name y in_a in_b out} {
    global x_n x_p bus
    put cds_core_${kind}_p ${name}_p $x_p $y
    put cds_core_${kind}_n ${name}_n $x_n $y
    set roles [dict get {nor {{r - o} {r o r}} nand {{r o r} {o - r}} inv {{r o} {r o}} drive {{r o r} {r o r}}} $kind]
    set outputs {}
    foreach device [list ${name}_p ${name}_n] role $roles {
        lassign [ring $device] rx1 - rx2
        foreach what $role i [lsearch -all $role *] {
            lassign [col $device $i] x
            if {$what eq "r"} {
                set edge [expr {$i == 0 ? $rx1 : $rx2}]
                rect li [expr {min($x, $edge)}] [expr {$y - 0.085}] [expr {max($x, $edge)}] [expr {$y + 0.085}]
            } elseif {$what eq "o"} {
                via m1 m2 $x $y
                lappend outputs $x
            }
        }
    }

    # supplies: ring to the rails
    lassign [ring ${name}_n] rx1
    rect li [expr {$x_n - 1.64}] [expr {$y - 0.085}] [expr {$rx1 + 0.1}] [expr {$y + 0.085}]
    cut mcon [expr {$x_n - 1.55}] $y
    lassign [ring ${name}_p] - - rx2
    rect li [expr {$rx2 - 0.1}] [expr {$y - 0.085}] [expr {$x_p + 1.64}] [expr {$y + 0.085}]
    cut mcon [expr {$x_p + 1.55}] $y

    # inputs: bottom gate contacts on line a, top ones on line b
    set gates [concat [gate ${name}_p 0] [gate ${name}_p end] [gate ${name}_n 0] [gate ${name}_n end]]
    set ys [lmap {- gy} $gates {set gy}]
    set line(a) [tcl::mathfunc::min {*}$ys]
    set line(b) [tcl::mathfunc::max {*}$ys]
    foreach {gx gy} $gates {
        set which [expr {$gy < $y ? "a" : "b"}]
        if {$kind eq "inv" && $which eq "b"} {
            draw_path m1 0.17 [list $gx $gy $gx [expr {$gy + 0.3}]]
            continue
        }
        rect m1 [expr {$gx - 0.145}] $gy [expr {$gx + 0.145}] $line($which)
        via m1 m2 $gx $line($which)
    }
    foreach which {a b} net [list $in_a $in_b] {
        if {$net ne "" && [dict exists $bus $net]} {
            draw_path m2 0.2 [list [dict get $bus $net] $line($which) [expr {$x_p + 0.25}] $line($which)]
            via m2 m3 [dict get $bus $net] $line($which)
        }
    }
    if {[dict exists $bus $out]} {
        draw_path m2 0.2 [list [dict get $bus $out] $y [tcl::mathfunc::max {*}$outputs] $y]
        via m2 m3 [dict get $bus $out] $y
    } else {
        draw_path m2 0.2 [list [tcl::mathfunc::min {*}$outputs] $y [tcl::mathfunc::max {*}$outputs] $y]
    }
    return [list $line(a) $line(b) [tcl::mathfunc::max {*}$outputs]]
}

proc draw_column {} {
    global x_sw y_tap pitch x_n x_p y_reset bus column

    # decoder: trim inverters, then the predecoders of trim[1:0] and trim[3:2]
    set gates {
        inv trim[0] {} trim_n[0]  inv trim[1] {} trim_n[1]  inv trim[2] {} trim_n[2]  inv trim[3] {} trim_n[3]
        nand trim_n[0] trim_n[1] a_n[0]  nand trim[0] trim_n[1] a_n[1]  nand trim_n[0] trim[1] a_n[2]  nand trim[0] trim[1] a_n[3]
        nand trim_n[2] trim_n[3] b_n[0]  nand trim[2] trim_n[3] b_n[1]  nand trim_n[2] trim[3] b_n[2]  nand trim[2] trim[3] b_n[3]
    }
    set d 0
    foreach {kind a b out} $gates {
        gate_slice $kind dec_$d [expr {$y_tap - 7.5 - $pitch * (11 - $d)}] $a $b $out
        incr d
    }
    set y_low [expr {$y_tap - 7.5 - $pitch * 11.5}]

    # taps: gate, switch (turned), select to its gate, drains onto the y bus
    set x_y [expr {$x_sw - 2.2}]
    for {set code 0} {$code < 16} {incr code} {
        set y [expr {$y_tap + $code * $pitch}]
        gate_slice nor nor_$code $y a_n\[[expr {$code % 4}]\] b_n\[[expr {$code / 4}]\] select
        put cds_core_switch switch_$code $x_sw $y 90
        set xl [expr {$x_sw - 2.775}]
        set xr [expr {$x_sw + 2.775}]
        draw_path m1 0.17 [list $xl [expr {$y - 0.24}] $xl [expr {$y + 1.53}] $xr [expr {$y + 1.53}] $xr [expr {$y - 0.72}]]
        draw_path m2 0.2 [list [expr {$x_p + 0.48}] $y [expr {$xl - 0.4}] $y [expr {$xl - 0.4}] [expr {$y + 1.53}] $xl [expr {$y + 1.53}]]
        via m1 m2 $xl [expr {$y + 1.53}]
        foreach i {1 3} {
            via m1 m2 $x_y [lindex [col switch_$code $i] 1]
        }
        draw_path m2 0.26 [list $x_y [expr {$y - 0.48}] $x_y [expr {$y + 0.48}]]
        via m2 m3 $x_y $y
        foreach i {0 2 4} {
            via m1 m2 [expr {$x_sw + 2.2}] [lindex [col switch_$code $i] 1]
        }
        draw_path m2 0.26 [list [expr {$x_sw + 2.2}] [expr {$y - 0.96}] [expr {$x_sw + 2.2}] [expr {$y + 0.96}]]
        via m2 m3 [expr {$x_sw + 2.2}] $y
    }

    # Co reset switch on top: y on the left, vref and its gate on the right
    put cds_core_reset reset $x_sw $y_reset 90
    set y_y [lindex [col reset 0] 1]
    set y_ref [lindex [col reset 1] 1]
    via m1 m2 [expr {$x_sw - 0.75}] $y_y
    draw_path m2 0.2 [list [expr {$x_sw - 0.75}] $y_y $x_y $y_y]
    via m2 m3 $x_y $y_y
    via m1 m2 [expr {$x_sw + 0.75}] $y_ref
    via m2 m4 [expr {$x_sw + 0.75}] $y_ref
    lassign [lindex [lsort -real -index 0 [dict get $::at(reset) g]] 0] gx gy
    draw_path m1 0.17 [list $gx [expr {$gy - 0.3}] $gx [expr {$gy + 0.3}]]
    lassign [ring reset] - - rx2
    rect li [expr {$rx2 - 0.1}] [expr {$y_reset - 0.085}] [expr {$x_sw + 3.37}] [expr {$y_reset + 0.085}]

    # p-well ties along the right edge of the rings
    rect li [expr {$x_sw + 3.2}] [expr {$y_tap - 1.6}] [expr {$x_sw + 3.37}] [expr {$y_reset + 2.0}]
    box [um [expr {$x_sw - 5.2}]] [um [expr {$y_tap - 3.5}]] [um [expr {$x_sw + 5.2}]] [um [expr {$y_reset + 2.9}]]
    sky130::deep_nwell_draw

    # clamp driver: a small inverter, then one that drives both clamp gates
    set y1 [expr {$y_reset + 4.8}]
    set y2 [expr {$y1 + 5.2}]
    lassign [gate_slice inv drive_1 $y1 clamp {} in_n] a1
    lassign [gate_slice drive drive_2 $y2 in_n in_n clamp_on] a2 b2
    set x_in [expr {$x_n - 2.2}]
    draw_path m2 0.2 [list $x_in $y1 [expr {$x_p + 0.22}] $y1]
    draw_path m3 0.3 [list $x_in $y1 $x_in $b2]
    foreach yy [list $y1 $a2 $b2] {
        via m2 m3 $x_in $yy
    }
    foreach yy [list $a2 $b2] {
        draw_path m2 0.2 [list $x_in $yy [expr {$x_p + 0.25}] $yy]
    }
    set xg [lindex [lsort -real -index 0 [dict get $::at(reset) g]] end 0]
    draw_path m2 0.2 [list $x_n $y2 [expr {$xg + 0.5}] $y2 [expr {$xg + 0.5}] $y_reset]
    draw_path m1 0.23 [list $xg $y_reset [expr {$xg + 0.5}] $y_reset]
    via m1 m2 [expr {$xg + 0.5}] $y_reset

    # rails and nwell along the column, buses down to the decoder
    set y_high [expr {$y2 + 3.0}]
    draw_path m1 0.17 [list [expr {$x_n - 1.55}] $y_low [expr {$x_n - 1.55}] $y_high]
    draw_path m1 0.17 [list [expr {$x_p + 1.55}] $y_low [expr {$x_p + 1.55}] $y_high]
    rect nwell [expr {$x_p - 1.315}] $y_low [expr {$x_p + 1.415}] [expr {$y2 + 2.6}]
    draw_path m3 0.4 [list $x_y [expr {$y_tap - 0.5}] $x_y [expr {$y_reset + 0.5}]]
    dict for {name x} $bus {
        set high [expr {[string match trim* $name] ? $y_tap - 5.5 : $y_tap + 15.5 * $pitch}]
        set low [expr {[string match trim\\\[* $name] ? 0.0 : $y_low}]
        draw_path m3 0.3 [list $x $low $x $high]
    }

    set column [dict create y $x_y clamp_in [list [dict get $bus trim\[0\]] $a1] clamp_on [list $x_n $y2] \
        vref [list [expr {$x_sw + 0.75}] $y_ref] well [list [expr {$x_sw + 3.285}] [expr {$y_reset + 2.0}]] \
        vss [list [expr {$x_n - 1.55}] $y_low $y_high] vdd [list [expr {$x_p + 1.55}] $y_low $y_high]]
}

# Buffer OTA

# The devices stand in one row, in the order of the schematic's groups:
# bias legs, tail, input pair ABBA, mirror and cascodes, sinks in halves
# between their degeneration resistors, and the output stage. Even
# contact columns meet on a metal 2 strap above a device, odd ones on a
# strap below, and the gates on a metal 1 bar over their top contacts.
# The gate filters, bias resistors and Miller network stand in a row
# above, with every pin at their lower edge.
set y_row 160.0
set y_filter 188.0
set buffer_devices {
    mnb4 nfet_01v8 3 1 1 3.5 gkr sk gkr -
    mnr nfet_01v8 4 1 1 8.25 gsr sr gsr -
    mnb2 nfet_01v8 2 1 1 13.0 vcpr vss bias -
    mb0 nfet_01v8 2 1 1 17.75 pbr vss bias -
    mnb1 nfet_01v8 1 1.5 1 22.75 vcnr vss vcnr -
    mpb2 pfet_01v8_lvt 2 2 1 28.3 vcpr vdd vcpr vdd
    mp0 pfet_01v8_lvt 4 1 1 33.55 pbr sp0 pbr vdd
    mpb1 pfet_01v8_lvt 4 1 1 38.3 vcnr sb1 pb vdd
    mpb3 pfet_01v8_lvt 4 1 1 43.05 gsr sb3 pb vdd
    mpb5 pfet_01v8_lvt 4 1 1 47.8 gkr sb4 pb vdd
    mp5 pfet_01v8_lvt 8 1 12 64.35 s5 ts pb vdd
    mp1a pfet_01v8_lvt 8.75 0.35 8 78.1 f1 ts inp ts
    mp2a pfet_01v8_lvt 8.75 0.35 8 86.7 f2 ts inn ts
    mp2b pfet_01v8_lvt 8.75 0.35 8 95.3 f2 ts inn ts
    mp1b pfet_01v8_lvt 8.75 0.35 8 103.9 f1 ts inp ts
    mp15 pfet_01v8_lvt 2 0.5 2 110.75 x1 p1 vcp vdd
    mp13 pfet_01v8_lvt 4 2 2 117.3 vdd p1 d2 vdd
    mp14 pfet_01v8_lvt 4 2 2 125.3 vdd p2 d2 vdd
    mp16 pfet_01v8_lvt 2 0.5 2 131.85 d2 p2 vcp vdd
    mn11 nfet_01v8_lvt 4 0.5 2 136.9 x1 f1 vcn -
    mn12 nfet_01v8_lvt 4 0.5 2 141.95 d2 f2 vcn -
    mn9a nfet_01v8 7 1 4 152.0 f1 s9 gs -
    mn10a nfet_01v8 7 1 4 160.65 f2 s10 gs -
    mn10b nfet_01v8 7 1 4 169.3 f2 s10 gs -
    mn9b nfet_01v8 7 1 4 177.9 f1 s9 gs -
    mp6 pfet_01v8 10 0.35 8 189.75 vdd out x1 vdd
    mn7 nfet_01v8 6 1 12 203.5 s7 out gk -
}
set buffer_resistors {
    r5 2p85 6.05 1 52.55 0 s5 vdd
    r9 1p41 3.44 1 146.05 0 vss s9
    r10 1p41 3.44 1 183.85 0 vss s10
    r7 2p85 1.37 1 215.35 0 s7 vss
    rb 0p35 19.1 4 -1.0 1 vdd {sp0 sb1 sb3 sb4}
    rr 0p35 14.09 1 -5.0 1 vss sr
    rk 1p41 30.01 1 -7.0 1 vss sk
    rz 2p85 20.35 1 214.0 1 z x1
}

proc draw_buffer {} {
    global buffer_devices buffer_resistors y_row y_filter at pin

    # transistors: straps, gate bar, body
    foreach {name generator w l nf x even odd g body} $buffer_devices {
        mos cds_core_$name $generator $w $l $nf {botc 0}
        put cds_core_$name $name $x $y_row
        lassign [ring $name] rx1 ry1 rx2 ry2
        set columns [llength [dict get $at($name) c]]
        foreach side {0 1} net [list $even $odd] t {0.85 0.15} y_strap [list [expr {$ry2 + 0.5}] [expr {$ry1 - 0.5}]] {
            set xs {}
            for {set i $side} {$i < $columns} {incr i 2} {
                lassign [col $name $i $t] cx cy
                via m1 m2 $cx $cy
                draw_path m2 0.26 [list $cx $cy $cx $y_strap]
                lappend xs $cx
            }
            draw_path m2 0.3 [list [lindex $xs 0] $y_strap [lindex $xs end] $y_strap]
            dict set pin $name.$net [list [lindex $xs [expr {$side ? 0 : "end"}]] $y_strap m2]
        }
        lassign [gate $name end] gx gy
        set xg [expr {$rx1 - 0.45}]
        draw_path m1 0.23 [list $xg $gy $gx $gy]
        if {$g eq $even} {
            set y_strap [expr {$ry2 + 0.5}]
            via m1 m2 $xg $gy
            draw_path m2 0.26 [list $xg $gy $xg $y_strap [lindex [col $name 0] 0] $y_strap]
        } else {
            dict set pin $name.$g [list $xg $gy m1]
        }
        if {$body eq $odd} {
            lassign [col $name 1] cx
            rect li [expr {$cx - 0.085}] $ry1 [expr {$cx + 0.085}] [lindex [dict get $at($name) c] 1 1]
        } elseif {$body ne "-"} {
            dict set pin $name.body [list [lindex [col $name [expr {($columns - 1) / 2 * 2}]] 0] [expr {$ry1 + 0.085}] li]
        }
    }
    rect nwell [expr {[lindex [ring mp1a] 0] - 0.2}] [expr {[lindex [ring mp1a] 1] - 0.2}] \
        [expr {[lindex [ring mp1b] 2] + 0.2}] [expr {[lindex [ring mp1b] 3] + 0.2}]

    # resistors: heads as pins; those in the upper row reach down past
    # their lower heads
    foreach {name width length count x upper top bottom} $buffer_resistors {
        set shapes [kit_device cds_core_$name sky130_fd_pr__res_high_po_$width [list l $length nx $count guard 0]]
        set heads [lsort -real -index 1 [dict get $shapes xpolycontact]]
        set half [lindex $heads end 3]
        set y [expr {$upper ? $y_filter + $half : $y_row}]
        place cds_core_$name $name $x $y
        set low {}
        foreach head $heads {
            lassign $head hx1 hy1 hx2 hy2
            set hx [expr {$x + ($hx1 + $hx2) / 2.0}]
            set hy [expr {$y + ($hy1 + $hy2) / 2.0}]
            if {$hy < $y} {
                lappend low [list $hx $hy]
            } else {
                set high [list $hx $hy]
            }
        }
        foreach net $bottom point $low {
            dict set pin $name.$net [concat $point m1]
        }
        lassign $high hx hy
        if {$upper && $name ne "rz"} {
            set xt [expr {$x + ($count > 1 ? -2.0 : 1.2)}]
            draw_path m1 0.3 [list [expr {$x + ($count > 1 ? 1.4 : 0)}] $hy $xt $hy]
            set high [list $xt $hy]
        }
        dict set pin $name.$top [concat $high m1]
    }

    # gate filters: ten units in series under each capacitor, entering at
    # a lower head, the last lower head tabbed up onto the top plate
    kit_device cds_core_filter_r sky130_fd_pr__res_high_po_0p35 {l 19.13 nx 10 guard 0}
    kit_device cds_core_filter_c sky130_fd_pr__cap_mim_m3_1 {w 30 l 30}
    foreach {x input output plate} {29.25 pbr pb vdd 64 vcpr vcp vdd 99.5 gsr gs vss 134 vcnr vcn vss 167.25 gkr gk vss} {
        set ya [expr {$y_filter + 11.645}]
        set yc [expr {$y_filter + 17.76}]
        place cds_core_filter_r f_$input [expr {$x - 11}] $ya
        place cds_core_filter_c c_$input $x $yc
        for {set k 0} {$k < 9} {incr k} {
            set hy [expr {$ya + ($k % 2 ? -10.565 : 10.565)}]
            rect m1 [expr {$x - 14.895 + 0.83 * $k}] [expr {$hy - 0.3}] [expr {$x - 14.575 + 0.83 * ($k + 1)}] [expr {$hy + 0.3}]
        }
        set x_out [expr {$x - 7.265}]
        via m1 m4 $x_out [expr {$ya - 10.565}]
        rect m4 [expr {$x_out - 0.3}] [expr {$ya - 10.565}] [expr {$x_out + 0.3}] [expr {$y_filter + 4.0}]
        dict set pin f_$input.$input [list [expr {$x - 14.735}] [expr {$ya - 10.565}] m1]
        dict set pin f_$input.$output [list $x_out [expr {$ya - 10.565}] m3]
        dict set pin c_$input.$plate [list [expr {$x + 15.67}] [expr {$y_filter + 3.2}] m3]
    }

    # Miller capacitor: top plate on out, bottom plate on z from rz
    kit_device cds_core_cc sky130_fd_pr__cap_mim_m3_1 {w 24.34 l 24.34 ccov 10}
    set yc [expr {$y_filter + 12.8}]
    place cds_core_cc cc 232.0 $yc
    lassign [dict get $pin rz.z] hx hy
    via m1 m3 $hx $hy
    rect m3 $hx [expr {$hy - 0.5}] 220.0 [expr {$hy + 0.5}]
    rect m4 231.7 [expr {$y_filter - 2.0}] 232.3 [expr {$yc - 11.0}]
    dict set pin cc.out [list 232.0 [expr {$y_filter - 1.8}] m4]
}

# Floor plan
puts "cds_core: capacitor array"
draw_caps
puts "cds_core: tap column"
draw_column
puts "cds_core: R0 string"
set y_x [lindex [dict get $caps x] 1]
draw_string

# Clamp switch between the array and the column: X in the middle, vref
# on both sides
put cds_core_clamp clamp 78.6 99.0
lassign [col clamp 1 0.2] x y
via m1 m5 $x $y
draw_path m5 1.6 [list $x $y $x $y_x]
foreach i {0 2} {
    via m1 m2 [lindex [col clamp $i 0.9] 0] [lindex [col clamp $i 0.9] 1]
}
set y_strap [lindex [col clamp 0 0.9] 1]
draw_path m2 0.26 [list [lindex [col clamp 0] 0] $y_strap [lindex [col clamp 2] 0] $y_strap]
set x_ref [lindex [col clamp 2] 0]
via m2 m4 $x_ref $y_strap
lassign [gate clamp 0] gx1 gy1
lassign [gate clamp 1] gx2 gy2
draw_path m1 0.17 [list $gx1 $gy1 77.6 $gy1 77.6 $gy2 $gx2 $gy2]
via m1 m3 77.6 99.0
lassign [dict get $column clamp_on] x y
draw_path m2 0.2 [list $x $y 77.6 $y]
via m2 m3 77.6 $y
draw_path m3 0.3 [list 77.6 $y 77.6 99.0]

# X across to the string's first unit
lassign [dict get $string x] x_head y_head
draw_path m5 1.6 [list 76.0 $y_x $x_head $y_x $x_head $y_head]
via m1 m5 $x_head $y_head

# Y from Co to the y bus
lassign [dict get $caps y] - y_co
set x_y [dict get $column y]
draw_path m5 1.6 [list 76.0 $y_co $x_y $y_co]
via m3 m5 $x_y $y_co

# vref: Co, clamp switch and reset switch
lassign [dict get $caps vref] - y_g3
lassign [dict get $column vref] x_reset y_reset_ref
draw_path m4 0.6 [list 76.0 $y_g3 $x_ref $y_g3 $x_ref $y_strap]
draw_path m4 0.6 [list $x_ref $y_g3 $x_ref $y_reset_ref $x_reset $y_reset_ref]

puts "cds_core: buffer"
draw_buffer

# Buffer nets, below the row then above it
set x_well [lindex [dict get $column well] 0]
set y_well [lindex [dict get $column well] 1]
net vss 144.6 mnb2 mb0 mnb1 r7 {-8.0 144.6 end}
net vdd 145.4 mpb2 mp0.body mpb1.body mpb3.body mpb5.body mp5.body mp15.body mp13.body mp14.body mp16.body mp6.body r5 {-12.0 145.4 end}
net inp 146.2 mp1a mp1b
lassign [dict get $pin mp1b.inp] x_gate
draw_path m3 0.4 [list $x_y [expr {$y_reset + 0.5}] $x_y 143.6 $x_gate 143.6 $x_gate 146.2]
net inn 147.0 mp2a mp2b {70.0 147.0 end}
net ts 147.8 mp5 mp1a mp2a mp2b mp1b
net p1 148.6 mp15 mp13
net p2 149.4 mp14 mp16
net out 150.2 mp6 mn7 cc [list $x_well $y_well li] {236.0 150.2 end}
net s9 151.0 mn9a mn9b r9
net s10 151.8 mn10a mn10b r10
net bias 152.6 mnb2 mb0 {-6.0 152.6 end}
net vdd 167.0 mp13 mp14 mp6 rb c_pbr c_vcpr {-12.0 145.4 m4}
net vss 167.8 r9 r10 rr rk c_gsr c_vcnr c_gkr {-8.0 144.6 m4}
net f1 168.6 mp1a mp1b mn11 mn9a mn9b
net f2 169.4 mp2a mp2b mn12 mn10a mn10b
net x1 170.2 mp15 mn11 mp6 rz
net d2 171.0 mp16 mn12 mp13 mp14
net s5 171.8 mp5 r5
net s7 172.6 mn7 r7
net pbr 173.4 mp0 mb0 f_pbr
net vcnr 174.2 mpb1 mnb1 f_vcnr
net gsr 175.0 mpb3 mnr f_gsr
net gkr 175.8 mpb5 mnb4 f_gkr
net vcpr 176.6 mpb2 mnb2 f_vcpr
net pb 177.4 f_pbr mp5 mpb1 mpb3 mpb5
net vcp 178.2 f_vcpr mp15 mp16
net vcn 179.0 f_vcnr mn11 mn12
net gs 179.8 f_gsr mn9a mn10a mn10b mn9b
net gk 180.6 f_gkr mn7
net sp0 181.4 mp0 rb
net sb1 182.2 mpb1 rb
net sb3 183.0 mpb3 rb
net sb4 183.8 mpb5 rb
net sr 184.6 mnr rr
net sk 185.4 mnb4 rk

# Supplies: metal 5 trunks below the core, up the left edge to the
# buffer's trunks, and down from the column rails, array and string
draw_path m5 1.6 {-8.0 -4.0 126.0 -4.0}
draw_path m5 1.6 {-12.0 -7.2 99.0 -7.2}
draw_path m5 1.6 {-8.0 -4.0 -8.0 156.0}
draw_path m5 1.6 {-12.0 -7.2 -12.0 156.0}
via m3 m5 -8.0 156.0
via m3 m5 -12.0 156.0
lassign [dict get $column vss] x
draw_path m1 0.17 [list $x -4.0 $x 0.0]
via m1 m5 $x -4.0
lassign [dict get $column vdd] x
draw_path m1 0.17 [list $x -7.2 $x 0.0]
via m1 m5 $x -7.2
lassign [dict get $caps vss] y_low y_high
via m3 m5 0.0 $y_low
draw_path m5 1.6 [list 0.0 $y_low 0.0 -4.0]
via m3 m4 -0.5 $y_high
draw_path m4 0.6 [list -0.5 $y_high -0.5 144.6]
lassign [dict get $string ring] x1 y1
via m1 m5 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
draw_path m5 1.6 [list [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x1 + 0.1}] -4.0]

# Ports
label_port vss m5 -8.8 -3.2 -7.2 -1.6
label_port vdd m5 -12.8 -6.4 -11.2 -4.8
lassign [dict get $caps in] x y
label_port in m3 [expr {$x - 1.0}] [expr {$y - 1.5}] $x [expr {$y + 1.5}]
label_port buf_out m4 235.5 150.05 236.1 150.35
label_port buf_fb m4 70.0 146.85 70.6 147.15
label_port bias m4 -6.0 152.45 -5.4 152.75
label_port vref m4 76.0 [expr {$y_g3 - 0.3}] 76.6 [expr {$y_g3 + 0.3}]
lassign [dict get $column clamp_in] - y
draw_path m2 0.2 [list 79.0 $y [expr {$x_p + 0.25}] $y]
label_port clamp m2 79.0 [expr {$y - 0.1}] 79.6 [expr {$y + 0.1}]
foreach index {0 1 2 3} {
    set x [dict get $bus trim\[$index\]]
    label_port trim\[$index\] m3 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 0.6
}

save cds_core
gds write cds_core
puts "cds_core: wrote [file join $out cds_core.gds]"
