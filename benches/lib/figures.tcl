# Channel figures from bench dumps

namespace eval figures {
    variable failed_measure 1e29
}

# read an ngspice print table with the named columns
proc figures::read_table {path columns} {
    variable failed_measure
    if {![file readable $path]} {
        error "no table $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set header {}
    set rows {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "Index"} {
            set header [lrange $fields 1 end]
            continue
        }
        if {![regexp {^\d+$} [lindex $fields 0]]} {
            continue
        }
        if {$header ne $columns} {
            error "$path: columns '$header', expected '$columns'"
        }
        if {[llength $fields] != [llength $columns] + 1} {
            error "$path: row '$line' has [llength $fields] fields"
        }
        set row [dict create]
        foreach name $columns value [lrange $fields 1 end] {
            if {![string is double -strict $value]} {
                error "$path: '$value' in column $name is not a number"
            }
            if {abs($value) >= $failed_measure} {
                error "$path: column $name holds a failed measure"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }
    return $rows
}

# read a wrdata dump with a single time scale and named vectors
proc figures::read_waves {path names} {
    variable failed_measure
    if {![file readable $path]} {
        error "no waveform dump $path"
    }
    set handle [open $path r]
    gets $handle header
    set header [regexp -all -inline {\S+} $header]
    if {[lindex $header 0] ne "time"} {
        close $handle
        error "$path: no time column in '$header'"
    }
    set indices {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            close $handle
            error "$path: no vector $name"
        }
        lappend indices $index
    }
    set waves [dict create time {}]
    foreach name $names {
        dict set waves $name {}
    }
    set count 0
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $header]} {
            close $handle
            error "$path: line [expr {$count + 2}] has [llength $fields] fields"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {
                close $handle
                error "$path: '$value' is not a number"
            }
        }
        dict lappend waves time [lindex $fields 0]
        foreach name $names index $indices {
            dict lappend waves $name [lindex $fields $index]
        }
        incr count
    }
    close $handle
    if {$count < 2} {
        error "$path: too few samples"
    }
    return $waves
}

# times where a vector crosses a level, rising or falling, interpolated
proc figures::crossings {times values level direction} {
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$previous < $level && $value >= $level}]
        } elseif {$direction eq "fall"} {
            set crossed [expr {$previous > $level && $value <= $level}]
        } else {
            error "direction must be rise or fall"
        }
        if {$crossed} {
            lappend result [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

# value of a vector at a time, interpolated
proc figures::value_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time outside the dump"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# rising transfer edges, and rising and falling strobe edges
proc figures::phase_edges {waves} {
    set times [dict get $waves time]
    set high [tcl::mathfunc::max {*}[dict get $waves strobe]]
    if {$high <= 0} {
        error "the phases never toggle: the ADC strobe stays low"
    }
    set level [expr {$high / 2.0}]
    set transfers [crossings $times [dict get $waves transfer] $level rise]
    set rises [crossings $times [dict get $waves strobe] $level rise]
    if {[llength $transfers] == 0 || [llength $rises] == 0} {
        error "the phases never toggle: no rising transfer or strobe"
    }
    return [list $transfers $rises [crossings $times [dict get $waves strobe] $level fall]]
}

# one row per pixel: the CCD levels at its transfer and the channel output
# at the ADC strobe of the next pixel, which reads the held sample
proc figures::pixels {waves} {
    set times [dict get $waves time]
    lassign [phase_edges $waves] transfers strobes
    set rows {}
    foreach transfer $transfers {
        # the strobe that follows the next transfer belongs to the next pixel
        set read {}
        foreach strobe $strobes {
            if {$strobe > $transfer} {
                set read $strobe
                break
            }
        }
        if {$read eq {}} {
            break
        }
        set settled [expr {$transfer + 5e-9}]
        set row [dict create \
            video [value_at $times [dict get $waves video] $settled] \
            reset [value_at $times [dict get $waves reset] $settled] \
            sample [value_at $times [dict get $waves out] $read] \
            reference [value_at $times [dict get $waves reference] $read]]
        # the preamplifier output late in the integration, where dumped
        if {[dict exists $waves pre]} {
            dict set row pre [value_at $times [dict get $waves pre] [expr {$transfer + 45e-9}]]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "no complete pixel in the dump"
    }
    return $rows
}

# mean of a vector over whole pixels, from one transfer to a later one
proc figures::pixel_mean {waves name first count} {
    set times [dict get $waves time]
    set high [tcl::mathfunc::max {*}[dict get $waves strobe]]
    set transfers [crossings $times [dict get $waves transfer] [expr {$high / 2.0}] rise]
    if {[llength $transfers] < $first + $count + 1} {
        error "only [llength $transfers] pixels in the dump"
    }
    set from [lindex $transfers $first]
    set to [lindex $transfers [expr {$first + $count}]]
    set values [dict get $waves $name]
    set area 0.0
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set left [expr {max($previous_time, $from)}]
        set right [expr {min($time, $to)}]
        if {$right > $left} {
            set a [value_at [list $previous_time $time] [list $previous $value] $left]
            set b [value_at [list $previous_time $time] [list $previous $value] $right]
            set area [expr {$area + 0.5 * ($a + $b) * ($right - $left)}]
        }
        set previous_time $time
        set previous $value
    }
    return [expr {$area / ($to - $from)}]
}

# pick one column of every row from the first kept one
proc figures::column {rows name {first 0}} {
    set values {}
    foreach row [lrange $rows $first end] {
        lappend values [dict get $row $name]
    }
    return $values
}

proc figures::mean {values} {
    if {[llength $values] == 0} {
        error "mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# fit y = a + b x by least squares and return b
proc figures::slope {xs ys} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "slope needs two or more points"
    }
    set xm [mean $xs]
    set ym [mean $ys]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $xm) * ($y - $ym)}]
        set sxx [expr {$sxx + ($x - $xm) ** 2}]
    }
    if {$sxx == 0} {
        error "slope needs two or more input levels"
    }
    return [expr {$sxy / $sxx}]
}

# gain: output sample against video step, pixels from first on
proc figures::gain {rows first} {
    return [slope [column $rows video $first] [column $rows sample $first]]
}

# offset: dark output less vref, in mV
proc figures::offset_mv {rows first} {
    set offsets {}
    foreach row [lrange $rows $first end] {
        if {[dict get $row video] == 0} {
            lappend offsets [expr {[dict get $row sample] - [dict get $row reference]}]
        }
    }
    if {[llength $offsets] == 0} {
        error "no dark pixel for the offset"
    }
    return [expr {1000.0 * [mean $offsets]}]
}

# index of the first brightest video level from first on, or -1 where
# every level is dark
proc figures::brightest {videos first} {
    set bright -1
    set brightest 0.0
    for {set index $first} {$index < [llength $videos]} {incr index} {
        if {[lindex $videos $index] > $brightest} {
            set brightest [lindex $videos $index]
            set bright $index
        }
    }
    return $bright
}

# crosstalk: dark pixel after the brightest one, against the step
proc figures::crosstalk_pct {rows first} {
    set videos [column $rows video]
    set bright [brightest $videos $first]
    if {$bright < 1 || $bright + 1 >= [llength $rows] || $bright - 1 < $first} {
        error "crosstalk needs a dark pixel on each side of a bright one"
    }
    if {[lindex $videos $bright-1] != 0 || [lindex $videos $bright+1] != 0} {
        error "crosstalk needs dark pixels beside the bright one"
    }
    set samples [column $rows sample]
    set before [lindex $samples $bright-1]
    set step [expr {[lindex $samples $bright] - $before}]
    if {$step == 0} {
        error "the bright pixel gave no output step"
    }
    return [expr {100.0 * ([lindex $samples $bright+1] - $before) / $step}]
}

# Crosstalk in a staircase: the dark pixel after the brightest one against
# the step from the stream's first dark pixel, where the pixel before the
# brightest is not dark.
proc figures::stream_crosstalk_pct {rows first} {
    set videos [column $rows video]
    set dark -1
    for {set index $first} {$index < [llength $rows]} {incr index} {
        if {[lindex $videos $index] == 0} {
            set dark $index
            break
        }
    }
    if {$dark < 0} {
        error "crosstalk needs a dark pixel ahead of the bright one"
    }
    set bright [brightest $videos $dark]
    if {$bright < 0 || $bright + 1 >= [llength $rows] || [lindex $videos $bright+1] != 0} {
        error "crosstalk needs a dark pixel after the bright one"
    }
    set samples [column $rows sample]
    set before [lindex $samples $dark]
    set step [expr {[lindex $samples $bright] - $before}]
    if {$step == 0} {
        error "the bright pixel gave no output step"
    }
    return [expr {100.0 * ([lindex $samples $bright+1] - $before) / $step}]
}

# rejection of each reset-level step between dark pixels, in dB
proc figures::rejection_db {rows first {floor_v 1e-6}} {
    set result {}
    for {set index [expr {$first + 1}]} {$index < [llength $rows]} {incr index} {
        set previous [lindex $rows $index-1]
        set this [lindex $rows $index]
        if {[dict get $previous video] != 0 || [dict get $this video] != 0} {
            continue
        }
        set step [expr {[dict get $this reset] - [dict get $previous reset]}]
        if {abs($step) < 1e-3} {
            continue
        }
        set moved [expr {abs([dict get $this sample] - [dict get $previous sample])}]
        if {$moved < $floor_v} {
            set moved $floor_v
        }
        lappend result [expr {20.0 * log10(abs($step) / $moved)}]
    }
    if {[llength $result] == 0} {
        error "no reset step between dark pixels"
    }
    return $result
}

# supply rejection: ripple amplitude over half the dark samples' spread, in dB
proc figures::supply_rejection_db {rows first ripple_v {floor_v 1e-6}} {
    if {$ripple_v <= 0} {
        error "ripple amplitude $ripple_v V is not positive"
    }
    set samples {}
    foreach row [lrange $rows $first end] {
        if {[dict get $row video] != 0} {
            error "supply rejection needs dark pixels only"
        }
        lappend samples [dict get $row sample]
    }
    if {[llength $samples] < 4} {
        error "supply rejection needs four or more dark pixels"
    }
    set spread [expr {[tcl::mathfunc::max {*}$samples] - [tcl::mathfunc::min {*}$samples]}]
    set half [expr {max($spread / 2.0, $floor_v)}]
    return [expr {20.0 * log10($ripple_v / $half)}]
}

# INL against the endpoint line, % of the output full scale
proc figures::inl_pct {rows first} {
    set points {}
    foreach row [lrange $rows $first end] {
        lappend points [list [dict get $row video] [dict get $row sample]]
    }
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 3} {
        error "INL needs three or more levels"
    }
    lassign [lindex $points 0] x0 y0
    lassign [lindex $points end] x1 y1
    if {$x1 == $x0 || $y1 == $y0} {
        error "INL needs an input and output span"
    }
    set worst 0.0
    foreach point $points {
        lassign $point x y
        set line [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        set error [expr {abs($y - $line) / abs($y1 - $y0)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return [expr {100.0 * $worst}]
}

# Level that a tail sampled at three equally spaced instants settles to.
# A tail v = V + A r^n gives V exactly for any ratio r between -1 and 1, so a
# hold that rings while it settles counts too. A ratio of 0.9 or more, a
# time constant of about ten spacings, is taken as a hold that does not
# settle, because the extrapolation then rests on the difference of two
# nearly equal steps. A last step under floor_v is taken as settled at the
# last sample instead, because where two tails of opposite sign meet, steps
# that small neither shrink nor keep their sign. The default of 20 uV is a
# quarter of the 0.02 % settling limit of a 0.4 V full scale.
proc figures::settled_level {first second third {floor_v 20e-6}} {
    set early [expr {$second - $first}]
    set late [expr {$third - $second}]
    if {abs($early) >= $floor_v && abs($late) < 0.9 * abs($early)} {
        return [expr {$third - $late * $late / ($late - $early)}]
    }
    if {abs($late) < $floor_v} {
        return $third
    }
    error "the hold does not settle: steps of [format %.3g $early] V and then [format %.3g $late] V"
}

# Settling of each hold at the ADC strobe, in % of the full scale: the
# output at the strobe's rise less the level that the hold settles to,
# found from the output at the rise and at two later instants spaced
# evenly up to 1 ns before the strobe falls, where the hold ends. One row
# per pixel from first on, read by the strobe that reads its held sample.
proc figures::hold_settling {waves first {full_scale 0.4}} {
    set times [dict get $waves time]
    lassign [phase_edges $waves] transfers rises falls
    set out [dict get $waves out]
    set result {}
    foreach transfer [lrange $transfers $first end] {
        set rise {}
        foreach time $rises {
            if {$time > $transfer} {
                set rise $time
                break
            }
        }
        set fall {}
        foreach time $falls {
            if {$rise ne {} && $time > $rise} {
                set fall $time
                break
            }
        }
        if {$fall eq {}} {
            break
        }
        set spacing [expr {($fall - $rise - 1e-9) / 2.0}]
        if {$spacing <= 0} {
            error "the strobe at [format %.2f [expr {$rise * 1e9}]] ns is too short to see the hold settle"
        }
        set samples [lmap step {0 1 2} {value_at $times $out [expr {$rise + $step * $spacing}]}]
        set settled [settled_level {*}$samples]
        lappend result [expr {100.0 * ([lindex $samples 0] - $settled) / $full_scale}]
    }
    if {[llength $result] == 0} {
        error "no complete hold in the dump"
    }
    return $result
}

# the largest settling residual of the holds, with its sign
proc figures::hold_settling_pct {waves first {full_scale 0.4}} {
    set worst 0.0
    foreach residual [hold_settling $waves $first $full_scale] {
        if {abs($residual) > abs($worst)} {
            set worst $residual
        }
    }
    return $worst
}

# supply power from the mean supply current, in mW
proc figures::power_mw {current_a vdd_v} {
    if {$current_a >= 0} {
        error "supply current $current_a A does not flow out of the source"
    }
    return [expr {-1000.0 * $current_a * $vdd_v}]
}

# mean of a vector over the last tenth of a dump
proc figures::final_value {waves name} {
    set times [dict get $waves time]
    set values [dict get $waves $name]
    set from [expr {[lindex $times 0] + 0.9 * ([lindex $times end] - [lindex $times 0])}]
    set kept {}
    foreach time $times value $values {
        if {$time >= $from} {
            lappend kept $value
        }
    }
    return [mean $kept]
}

# start-up: final current after the ramp over the biased one
proc figures::current_ratio {ramped biased} {
    set reference [final_value $biased current]
    if {$reference == 0} {
        error "the biased run carries no current"
    }
    return [expr {[final_value $ramped current] / $reference}]
}

# integrated noise of a noise run: the rms total and each generator
proc figures::read_noise {path} {
    if {![file readable $path]} {
        error "no noise listing $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$path: '$value' for $name is not a number"
            }
            dict set values $name $value
        }
    }
    if {![dict exists $values onoise_total]} {
        error "$path: no onoise_total"
    }
    return $values
}

# rms noise of each device, leaving out the generators inside it
proc figures::device_noise {values} {
    set devices [dict create]
    dict for {name value} $values {
        if {$name eq "onoise_total"} {
            continue
        }
        set parent_dot [string range $name 0 [expr {[string last . $name] - 1}]]
        set parent_bar [string range $name 0 [expr {[string last _ $name] - 1}]]
        set inside 0
        foreach parent [list $parent_dot $parent_bar] {
            if {$parent ne "onoise_total" && $parent ne $name && [dict exists $values $parent]} {
                set inside 1
            }
        }
        if {!$inside} {
            dict set devices $name $value
        }
    }
    return $devices
}

# noise variance from the devices whose names hold one of the paths and
# none of the excluded ones
proc figures::noise_variance {values paths {excluded {}}} {
    set variance 0.0
    foreach leader [noise_leaders $values $paths 0 $excluded] {
        set variance [expr {$variance + [lindex $leader 1] ** 2}]
    }
    return $variance
}

# devices whose names hold one of the paths, loudest first, as {name rms};
# a count of 0 keeps them all
proc figures::noise_leaders {values paths count {excluded {}}} {
    set chosen {}
    dict for {name value} [device_noise $values] {
        set kept 0
        foreach path $paths {
            if {[string first $path $name] >= 0} {
                set kept 1
                break
            }
        }
        foreach path $excluded {
            if {[string first $path $name] >= 0} {
                set kept 0
            }
        }
        if {$kept} {
            lappend chosen [list $name $value]
        }
    }
    set chosen [lsort -real -decreasing -index 1 $chosen]
    if {$count > 0} {
        set chosen [lrange $chosen 0 [expr {$count - 1}]]
    }
    return $chosen
}

# noise variance that the devices matching the paths add in one listing
# beyond what the same devices give in a base listing, device by device
proc figures::noise_excess {values base paths} {
    set floor [dict create]
    foreach leader [noise_leaders $base $paths 0] {
        dict set floor [lindex $leader 0] [lindex $leader 1]
    }
    set variance 0.0
    foreach leader [noise_leaders $values $paths 0] {
        lassign $leader name rms
        set below 0.0
        if {[dict exists $floor $name]} {
            set below [dict get $floor $name]
        }
        set variance [expr {$variance + max(0.0, $rms ** 2 - $below ** 2)}]
    }
    return $variance
}

# input-referred rms noise in uV from weighted output variances
proc figures::input_noise_uv {terms gain} {
    if {$gain <= 0} {
        error "gain $gain cannot refer the noise"
    }
    set total 0.0
    foreach {variance weight} $terms {
        set total [expr {$total + $weight * $variance}]
    }
    return [expr {1e6 * sqrt($total) / $gain}]
}

# complex arithmetic on {re im} pairs
proc figures::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc figures::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        error "division by zero in a loop-gain probe"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc figures::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# loop gain from a double-injection probe: a voltage run gives the
# driver-side and return-side voltages (va, vb), a run with 1 A into the
# return side gives the probe source current (ic)
proc figures::loop_gain {rows} {
    set result {}
    foreach row $rows {
        set va [list [dict get $row va_re] [dict get $row va_im]]
        set vb [list [dict get $row vb_re] [dict get $row vb_im]]
        set ic [list [dict get $row ic_re] [dict get $row ic_im]]
        set tv [cdiv [list [expr {-[lindex $va 0]}] [expr {-[lindex $va 1]}]] $vb]
        set ia [list [expr {-[lindex $ic 0]}] [expr {-[lindex $ic 1]}]]
        set ib [list [expr {1.0 - [lindex $ic 0]}] [expr {-[lindex $ic 1]}]]
        set ti [cdiv [list [expr {-[lindex $ia 0]}] [expr {-[lindex $ia 1]}]] $ib]
        set numerator [cadd [cmul $tv $ti] {-1.0 0.0}]
        set denominator [cadd [cadd $tv $ti] {2.0 0.0}]
        lassign [cdiv $numerator $denominator] re im
        lappend result [dict create frequency [dict get $row frequency] real $re imag $im]
    }
    return $result
}

# phase margin and unity-gain frequency of a loop gain T(f)
proc figures::phase_margin {rows} {
    set previous {}
    foreach row $rows {
        set f [dict get $row frequency]
        set re [dict get $row real]
        set im [dict get $row imag]
        set magnitude [expr {hypot($re, $im)}]
        if {$previous ne {} && [lindex $previous 1] >= 1.0 && $magnitude < 1.0} {
            lassign $previous f0 m0 p0
            set p1 [expr {atan2($im, $re)}]
            # interpolate log magnitude against log frequency
            set share [expr {log($m0) / (log($m0) - log($magnitude))}]
            set unity [expr {exp(log($f0) + $share * (log($f) - log($f0)))}]
            set turn [expr {$p1 - $p0}]
            if {$turn > acos(-1)} { set turn [expr {$turn - 2 * acos(-1)}] }
            if {$turn < -acos(-1)} { set turn [expr {$turn + 2 * acos(-1)}] }
            set phase [expr {$p0 + $share * $turn}]
            set degrees [expr {$phase * 180.0 / acos(-1)}]
            set margin [expr {180.0 + $degrees}]
            while {$margin > 180.0} { set margin [expr {$margin - 360.0}] }
            while {$margin <= -180.0} { set margin [expr {$margin + 360.0}] }
            return [list $margin $unity]
        }
        set previous [list $f $magnitude [expr {atan2($im, $re)}]]
    }
    error "loop gain never falls through unity"
}
