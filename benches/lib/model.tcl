# Model parameters from block runs

namespace eval model {}

# mean of the samples of a vector inside a time window
proc model::window_mean {times values from to} {
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no samples between $from and $to"
    }
    return [expr {$sum / $count}]
}

# A vector scaled to run from 0 before a step to 1 at its end, with its
# level before the step taken from 'from' to 'step' and its final level
# over the last 20 ns up to 'to'.
proc model::normalized {times values from step to} {
    set initial [window_mean $times $values $from $step]
    set final [window_mean $times $values [expr {$to - 20e-9}] $to]
    if {abs($final - $initial) < 1e-6} {
        error "no step between $from and $to"
    }
    return [lmap value $values {expr {($value - $initial) / ($final - $initial)}}]
}

# Delay and time constant of a settling step: the fit of
# 1 - n = exp(-(t - step - delay) / tau) to the normalized response n
# where it lies between low and high. Returns {delay tau}.
proc model::exponential_fit {times values from step to low high} {
    set settled [normalized $times $values $from $step $to]
    set xs {}
    set ys {}
    foreach time $times value $settled {
        if {$time > $step && $time <= $to && $value >= $low && $value <= $high} {
            lappend xs [expr {$time - $step}]
            lappend ys [expr {log(1.0 - $value)}]
        }
    }
    if {[llength $xs] < 10} {
        error "only [llength $xs] points of the step between $low and $high"
    }
    set xm [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    set ym [expr {[tcl::mathop::+ {*}$ys] / [llength $ys]}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $xm) * ($y - $ym)}]
        set sxx [expr {$sxx + ($x - $xm) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope >= 0} {
        error "the step does not settle"
    }
    set tau [expr {-1.0 / $slope}]
    return [list [expr {$xm + $ym * $tau}] $tau]
}

# least-squares fit of y = a1 x + a2 x^2 + a3 x^3, returns {a1 a2 a3}
proc model::fit_cubic {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "fit_cubic needs as many x as y"
    }
    set nonzero 0
    foreach x $xs {
        if {$x != 0} {
            incr nonzero
        }
    }
    if {$nonzero < 3} {
        error "fit_cubic needs three or more points off zero"
    }

    # normal equations
    set matrix {}
    set vector {}
    foreach i {1 2 3} {
        set row {}
        foreach j {1 2 3} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + double($x) ** ($i + $j)}]
            }
            lappend row $sum
        }
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + double($x) ** $i * $y}]
        }
        lappend matrix $row
        lappend vector $sum
    }
    return [solve $matrix $vector]
}

# least-squares slope of y = a x through the origin
proc model::fit_line {xs ys} {
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + $x * $y}]
        set sxx [expr {$sxx + $x * $x}]
    }
    if {[llength $xs] != [llength $ys] || $sxx == 0} {
        error "fit_line needs points off zero"
    }
    return [expr {$sxy / $sxx}]
}

# solve a small linear system by Gaussian elimination with pivoting
proc model::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        set scale [lindex $matrix $pivot $column]
        if {abs($scale) < 1e-300} {
            error "singular fit"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / $scale}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $vector $row] / [lindex $matrix $row $row]}]
    }
    return $result
}

# standard deviation of a list about its mean
proc model::rms {values} {
    if {[llength $values] < 2} {
        error "rms needs two or more values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Table I of Wey and Guggenbuehl, "An Improved Correlated Double Sampling
# Circuit for Low Noise Charge-Coupled Devices", improved CDS at a fixed
# t0: the equivalent input noise of white noise, and of 1/f noise for
# lambda below 0.3, each up to a constant
proc model::white_shape {lambda} {
    return [expr {sqrt($lambda * (1.0 + exp(-$lambda)) / (1.0 - exp(-$lambda)))}]
}
proc model::flicker_shape {lambda} {
    return [expr {$lambda * sqrt(8.0 * log(2.0)) / (1.0 - exp(-$lambda))}]
}

# gains of a trim table run: lines of code and gain, comments after #
proc model::read_gains {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set gains [dict create]
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq {}} {
            continue
        }
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]]} {
            error "garbled gain line '$line' in $path"
        }
        dict set gains {*}$line
    }
    if {[dict size $gains] != 16} {
        error "$path holds [dict size $gains] codes, not 16"
    }
    return $gains
}

# Gain ratio of a code to code 8 for a die whose code-8 gain is g8, taken
# linearly between the process corners' ratios (each corner a dict of
# code and gain at 27 C), and held at the end corners beyond them
proc model::ratio_at {corners code g8} {
    set points {}
    foreach gains $corners {
        if {![dict exists $gains 8] || ![dict exists $gains $code]} {
            error "a corner of the trim table has no gain at code 8 or $code"
        }
        set mid [dict get $gains 8]
        lappend points [list $mid [expr {[dict get $gains $code] / double($mid)}]]
    }
    set points [lsort -real -index 0 $points]
    if {$g8 <= [lindex $points 0 0]} {
        return [lindex $points 0 1]
    }
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left x0 y0
        lassign $right x1 y1
        if {$g8 <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($g8 - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $points end 1]
}

# Production trim table from the gain at every code at 27 C at one or more
# process corners. For each code: the range of code-8 gains for which it
# lands nearest 1.0, and the worst gain error in percent inside that range.
# The table ends are open (0 and Inf), and their residual counts the inner
# edge only.
proc model::trim_table {corners} {
    set codes [lsort -integer [dict keys [lindex $corners 0]]]
    if {[lsearch $codes 8] < 0} {
        error "the trim table needs the gain at code 8"
    }
    foreach gains $corners {
        set previous Inf
        foreach code $codes {
            set gain [dict get $gains $code]
            if {$gain >= $previous} {
                error "the gain does not fall with the code"
            }
            set previous $gain
        }
    }

    # bisect for the code-8 gain where two neighbours are equally far from 1.0
    set edges {}
    foreach upper [lrange $codes 0 end-1] lower [lrange $codes 1 end] {
        set low 0.5
        set high 2.0
        for {set step 0} {$step < 60} {incr step} {
            set middle [expr {0.5 * ($low + $high)}]
            set sum [expr {[ratio_at $corners $upper $middle] + [ratio_at $corners $lower $middle]}]
            if {$middle * $sum > 2.0} {
                set high $middle
            } else {
                set low $middle
            }
        }
        lappend edges $middle
    }

    set rows {}
    set count [llength $codes]
    for {set index 0} {$index < $count} {incr index} {
        set code [lindex $codes $index]
        set low [expr {$index > 0 ? [lindex $edges [expr {$index - 1}]] : 0.0}]
        set high [expr {$index < $count - 1 ? [lindex $edges $index] : "Inf"}]
        set residual 0.0
        if {$index > 0} {
            set residual [expr {max($residual, 1.0 - $low * [ratio_at $corners $code $low])}]
        }
        if {$index < $count - 1} {
            set residual [expr {max($residual, $high * [ratio_at $corners $code $high] - 1.0)}]
        }
        lappend rows [list $code $low $high [expr {100.0 * $residual}]]
    }
    return $rows
}

# rows of the model testbench's output: pixel, video, sample, reference, lambda
proc model::read_samples {text} {
    set rows {}
    set count {}
    foreach line [split $text \n] {
        if {[regexp {^pixel\s} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 10 || [lmap {key value} $fields {set key}] ne {pixel video sample reference lambda}} {
                error "garbled sample line '$line'"
            }
            set row [dict create]
            foreach {key value} $fields {
                if {![string is double -strict $value]} {
                    error "garbled sample line '$line'"
                }
                dict set row $key $value
            }
            lappend rows $row
        } elseif {[regexp {^pixels = (\d+)$} $line -> count]} {
        }
    }
    if {$count eq {}} {
        error "the model testbench printed no pixel count"
    }
    if {$count != [llength $rows] || $count == 0} {
        error "the model testbench printed [llength $rows] samples for $count pixels"
    }
    return $rows
}

# Block runs

namespace eval model {
    # CCD staircase of the step run: video levels and the times they start
    variable stair_levels {0.2 0.4 0.1 0.3}
    variable stair_start 50e-9
    variable stair_length 600e-9
    # time after the falling edge of integrate where Cs holds its sample
    variable sampled_after 5e-9
}

# Step run: the channel with static phases (restore and clamp open, the
# S/H tracking) and a staircase of video levels from the CCD source through
# its 2 kOhm. The first step gives the delays, every level the transfers.
proc model::step_run {code} {
    variable stair_levels
    variable stair_start
    variable stair_length
    set points [list 0 1.0]
    set time $stair_start
    set level 0.0
    foreach video $stair_levels {
        lappend points [format %.4gn [expr {$time * 1e9}]] [expr {1.0 - $level}]
        lappend points [format %.4gn [expr {$time * 1e9 + 1}]] [expr {1.0 - $video}]
        set level $video
        set time [expr {$time + $stair_length}]
    }
    set static [decks::flatten [file join $noise::benches loop.spice]]
    set source "vccd ccd_source 0 dc 1.0 ac {ccd_ac}"
    if {[string first $source $static] < 0} {
        error "no CCD source line in loop.spice"
    }
    set static [string map [list $source "vccd ccd_source 0 pwl([join $points])"] $static]
    set vectors {source in sum pre y buf cs reference}
    set body [join [list \
        ".param restore_on=0 clamp_on=0 integrate_on=1 hold_on=0 ccd_ac=0 trim_code=$code" \
        $static \
        "xloops vdd 0 ccd_in restore clamp integrate hold trim_3 trim_2 trim_1 trim_0 pre_out pre_out buf_out buf_out out out bias vref alfis_channel_loops" \
        ".control" \
        "tran 0.1n [format %.4gn [expr {$time * 1e9}]] 0 0.5n" \
        "let source = v(ccd_source)" \
        "let in = v(ccd_in)" \
        "let sum = v(xloops.xpre.sum)" \
        "let pre = v(pre_out)" \
        "let y = v(xloops.xcore.y)" \
        "let buf = v(buf_out)" \
        "let cs = v(xloops.xsh.top) - v(xloops.xsh.bot)" \
        "let reference = v(vref)" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata model_step.txt [join $vectors]" \
        ".endc"] \n]
    set netlist [decks::netlist_with_keepers $decks::keepers]
    decks::run [decks::write model_step "ALFIS model step run, code $code" $body $netlist]
    return [figures::read_waves [file join [decks::folder] model_step.txt] $vectors]
}

# Preamplifier, core and tracking parameters from the step run
proc model::step_parameters {waves code} {
    variable stair_levels
    variable stair_start
    variable stair_length
    set times [dict get $waves time]
    set from [expr {$stair_start - 40e-9}]
    set first_end [expr {$stair_start + $stair_length - 10e-9}]

    # Delay and tau0 of Cs from the middle of the first step's 1 ns ramp,
    # fitted where the sampled step lies at t0 of 1 to 4 clocks
    lassign [exponential_fit $times [dict get $waves cs] $from [expr {$stair_start + 0.5e-9}] $first_end 0.2 0.92] delay tau0

    # settled level of every stair, the first one before the steps
    set settled {}
    set ends [list [expr {$stair_start - 1e-9}]]
    for {set index 1} {$index <= [llength $stair_levels]} {incr index} {
        lappend ends [expr {$stair_start + $index * $stair_length - 5e-9}]
    }
    foreach end $ends {
        set level [dict create]
        foreach name {in sum pre y cs reference} {
            dict set level $name [window_mean $times [dict get $waves $name] [expr {$end - 40e-9}] $end]
        }
        lappend settled $level
    }
    set rest [lindex $settled 0]
    foreach name {in sum pre y cs} {
        set $name [lmap level [lrange $settled 1 end] {expr {[dict get $level $name] - [dict get $rest $name]}}]
    }

    # preamplifier: Cin/Cf from the charge at its summing node, then its gain
    set ratio [expr {([lindex $pre 0] - [lindex $sum 0]) / ([lindex $sum 0] - [lindex $in 0])}]
    lassign [fit_cubic $in $pre] a1 a2 a3
    set preamp_gain [expr {-$a1}]

    # core share and the buffer's tracking transfer
    set share [fit_line $pre $y]
    lassign [fit_cubic $y $cs] b1 b2 b3

    return [dict create \
        vref [dict get $rest reference] \
        cin_cf $ratio \
        preamp_error [expr {1.0 - $preamp_gain / $ratio}] \
        preamp_k2 [expr {$a2 / $a1}] \
        preamp_k3 [expr {$a3 / $a1}] \
        td_ns [expr {1e9 * $delay}] \
        share $share \
        tau0_ns_$code [expr {1e9 * $tau0}] \
        buffer_gain $b1 \
        buffer_k2 [expr {$b2 / $b1}] \
        buffer_k3 [expr {$b3 / $b1}]]
}

# Short pixel stream with the preamplifier output, Y, Cs and integrate
proc model::stream_run {code {t0_code 2}} {
    set extra {pre v(xdut.xchannel.pre_out) y v(xdut.xchannel.xloops.xcore.y) cs {v(xdut.xchannel.xloops.xsh.top) - v(xdut.xchannel.xloops.xsh.bot)} integrate v(xdut.integrate)}
    lassign [decks::short_stream model_stream_$t0_code "ALFIS model stream run, code $code, t0 code $t0_code" $code $extra {} $t0_code] path vectors
    return [figures::read_waves $path $vectors]
}

# S/H hold transfer from the stream run: Cs just after the falling edge of
# integrate against the held output at the next ADC strobe
proc model::hold_parameters {waves parameters} {
    variable sampled_after
    set times [dict get $waves time]
    set high [tcl::mathfunc::max {*}[dict get $waves strobe]]
    set falls [figures::crossings $times [dict get $waves integrate] [expr {$high / 2.0}] fall]
    set strobes [figures::crossings $times [dict get $waves strobe] [expr {$high / 2.0}] rise]
    set transfers [figures::crossings $times [dict get $waves transfer] [expr {$high / 2.0}] rise]
    if {[llength $transfers] == 0} {
        error "the phases never toggle: no rising transfer"
    }
    set rows {}
    foreach fall $falls {
        # the first pixel still carries the reset state
        if {$fall < [lindex $transfers 0]} {
            continue
        }
        set read {}
        foreach strobe $strobes {
            if {$strobe > $fall} {
                set read $strobe
                break
            }
        }
        if {$read eq {}} {
            break
        }
        set at [expr {$fall + $sampled_after}]
        lappend rows [dict create \
            video [figures::value_at $times [dict get $waves video] [expr {$fall - 5e-9}]] \
            y [figures::value_at $times [dict get $waves y] $at] \
            cs [figures::value_at $times [dict get $waves cs] $at] \
            out [figures::value_at $times [dict get $waves out] $read] \
            reference [figures::value_at $times [dict get $waves reference] $read]]
    }
    if {[llength $rows] < 3} {
        error "only [llength $rows] held samples in the S/H transfer run"
    }
    set hold_gain [figures::slope [figures::column $rows cs] [figures::column $rows out]]

    # offset of the dark samples against the model's own track and hold
    set offsets {}
    foreach row $rows {
        if {[dict get $row video] == 0} {
            set u [expr {[dict get $row y] - [dict get $row reference]}]
            set cs [expr {[dict get $parameters buffer_gain] * ($u + [dict get $parameters buffer_k2] * $u ** 2 + [dict get $parameters buffer_k3] * $u ** 3)}]
            lappend offsets [expr {[dict get $row out] - [dict get $row reference] - $hold_gain * $cs}]
        }
    }
    if {[llength $offsets] == 0} {
        error "no dark pixel in the S/H transfer run"
    }
    return [dict create hold_gain $hold_gain out_offset [figures::mean $offsets]]
}

# noise terms at the held output from the noise estimate, referred by the
# gains of the stream run
proc model::noise_parameters {code waves} {
    set estimate [noise::estimate $code [noise::stream_gains $waves]]
    set result [dict create noise_lambda $noise::lambda]
    dict for {term uv} [dict get $estimate terms] {
        dict set result noise_$term [expr {1e-6 * $uv * [dict get $estimate gain]}]
    }
    return $result
}

# Every parameter at one trim code from the block runs at this corner.
# Returns the parameters and the stream run's waves.
proc model::parameters {code} {
    set parameters [step_parameters [step_run $code] $code]
    set stream [stream_run $code]
    set parameters [dict merge $parameters [hold_parameters $stream $parameters]]
    set parameters [dict merge $parameters [noise_parameters $code $stream]]
    dict for {key value} $parameters {
        puts [format "  %-16s %.6g" $key $value]
    }
    return [list $parameters $stream]
}

# write the parameter file that the model reads
proc model::write_parameters {path parameters corner} {
    set handle [open $path w]
    puts $handle "# ALFIS model parameters at corner $corner, written by benches/model.tcl from block runs"
    dict for {key value} $parameters {
        puts $handle [format "%-16s %.9g" $key $value]
    }
    close $handle
}

# Pixel pattern of the comparison: video levels in V, and reset levels
# within +/-10 mV drawn once from a fixed seed
proc model::pattern {videos seed} {
    expr {srand($seed)}
    return [lmap video $videos {list [format %.6f [expr {0.01 * rand()}]] $video}]
}

# held samples of the model testbench on a pixel pattern
proc model::run_model {parameters_path pattern t0_code trim_code {options {}}} {
    set root [file dirname $noise::benches]
    set folder [decks::folder]
    set pixels [file join $folder model_pixels.txt]
    set handle [open $pixels w]
    puts $handle "# reset_level_v video_level_v"
    foreach pixel $pattern {
        puts $handle [join $pixel]
    }
    close $handle
    set image [file join $folder model_tb.vvp]
    if {![file exists $image]} {
        puts "compiling model_tb"
        exec iverilog -g2012 -Wall -o $image -s model_tb \
            [file join $root benches rtl model_tb.sv] [file join $root model alfis_model.sv] \
            [file join $root rtl phase_gen.sv] 2>@1
    }
    puts "running model_tb at t0 code $t0_code"
    set output [exec vvp -n $image +model_parameters=$parameters_path +pixels=$pixels \
        +t0_code=$t0_code +trim_code=$trim_code {*}$options 2>@1]
    if {[regexp -line {FATAL|ERROR} $output line]} {
        error "model_tb: $line"
    }
    return [read_samples $output]
}

# held samples of the transistor channel on the same pattern
proc model::run_channel {pattern t0_code trim_code {name model_channel} {temperature {}}} {
    return [finish_channel [start_channel $pattern $t0_code $trim_code $name $temperature]]
}

# start the transistor channel on a pattern in the background
proc model::start_channel {pattern t0_code trim_code {name model_channel} {temperature {}}} {
    set video_points [list 0 0]
    set reset_points [list 0 0]
    set level_video 0
    set level_reset 0
    set start 218
    foreach pixel $pattern {
        lassign $pixel reset video
        lappend video_points ${start}n $level_video [expr {$start + 1}]n $video
        lappend reset_points ${start}n $level_reset [expr {$start + 1}]n $reset
        set level_video $video
        set level_reset $reset
        incr start 200
    }
    set stop [expr {$start + 150}]
    set lines {}
    if {$temperature ne {}} {
        lappend lines ".temp $temperature"
    }
    lappend lines ".param trim_code=$trim_code t0_code=$t0_code" \
        [decks::flatten [file join $noise::benches harness.spice]] \
        "vvideo video_level 0 pwl([join $video_points])" \
        "vreset reset_level 0 pwl([join $reset_points])" \
        ".control" \
        "tran 0.1n ${stop}n 0 0.5n" \
        "let strobe = v(adc_strobe)" \
        "let transfer = v(transfer)" \
        "let video = v(video_level)" \
        "let reset = v(reset_level)" \
        "let reference = v(xdut.xchannel.vref)" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $name.txt out strobe transfer video reset reference" \
        ".endc"
    set path [decks::write $name "ALFIS channel on the model's pixels, t0 code $t0_code" [join $lines \n]]
    return [list $path [decks::start $path] $name]
}

# wait for a channel run and return its held samples
proc model::finish_channel {run} {
    lassign $run path pipe name
    decks::finish $path $pipe
    set waves [figures::read_waves [file join [decks::folder] $name.txt] {out strobe transfer video reset reference}]
    return [figures::pixels $waves]
}
