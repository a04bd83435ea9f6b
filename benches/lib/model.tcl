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

# Fit of A (1 - exp(-(t - delay) / tau)) to the normalized response n at
# the given instants after the step, by least squares: for each tau the
# fit is linear in A and A exp(delay / tau), and tau is searched on a log
# scale. Returns {A delay tau}.
proc model::window_fit {times values from step to instants} {
    set settled [normalized $times $values $from $step $to]
    if {[llength $instants] < 3} {
        error "the window fit needs three or more instants"
    }
    set points {}
    foreach instant $instants {
        if {$instant <= 0 || $step + $instant > $to} {
            error "instant $instant lies outside the step"
        }
        lappend points [list $instant [figures::value_at $times $settled [expr {$step + $instant}]]]
    }

    # coarse scan, then golden section around the best tau
    set last [tcl::mathfunc::max {*}$instants]
    set low [expr {log($last / 100.0)}]
    set high [expr {log($last * 100.0)}]
    set best {}
    for {set index 0} {$index <= 400} {incr index} {
        set log_tau [expr {$low + ($high - $low) * $index / 400.0}]
        set residual [lindex [window_solve $points [expr {exp($log_tau)}]] 0]
        if {$best eq {} || $residual < [lindex $best 0]} {
            set best [list $residual $log_tau]
        }
    }
    set spacing [expr {($high - $low) / 400.0}]
    set left [expr {[lindex $best 1] - $spacing}]
    set right [expr {[lindex $best 1] + $spacing}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set index 0} {$index < 80} {incr index} {
        set inner_left [expr {$right - $ratio * ($right - $left)}]
        set inner_right [expr {$left + $ratio * ($right - $left)}]
        if {[lindex [window_solve $points [expr {exp($inner_left)}]] 0] < [lindex [window_solve $points [expr {exp($inner_right)}]] 0]} {
            set right $inner_right
        } else {
            set left $inner_left
        }
    }
    set tau [expr {exp(0.5 * ($left + $right))}]
    lassign [window_solve $points $tau] residual amplitude weight
    if {$amplitude <= 0 || $weight <= 0} {
        error "the step does not settle"
    }
    return [list $amplitude [expr {$tau * log($weight / $amplitude)}] $tau]
}

# least squares of n = A - B exp(-t / tau) at a fixed tau: {residual A B}
proc model::window_solve {points tau} {
    set count [llength $points]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point time value
        set x [expr {exp(-$time / $tau)}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $value}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $value}]
    }
    set determinant [expr {$count * $sxx - $sx * $sx}]
    if {$determinant <= 0} {
        return [list Inf 0 0]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $determinant}]
    set amplitude [expr {($sy - $slope * $sx) / $count}]
    set residual 0.0
    foreach point $points {
        lassign $point time value
        set residual [expr {$residual + ($value - $amplitude - $slope * exp(-$time / $tau)) ** 2}]
    }
    return [list $residual $amplitude [expr {-$slope}]]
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

# Mean delay from each falling edge of integrate to the next fall of the
# S/H's sampling gate, where the S/H takes its sample
proc model::sample_delay {times integrate gate level {longest 5e-9}} {
    set falls [figures::crossings $times $integrate $level fall]
    set gates [figures::crossings $times $gate $level fall]
    if {[llength $falls] == 0} {
        error "integrate never falls"
    }
    set delays {}
    foreach fall $falls {
        set next {}
        foreach gate_fall $gates {
            if {$gate_fall >= $fall} {
                set next $gate_fall
                break
            }
        }
        if {$next eq {} || $next - $fall > $longest} {
            error "the sampling gate does not fall within [expr {$longest * 1e9}] ns of integrate at $fall"
        }
        lappend delays [expr {$next - $fall}]
    }
    return [figures::mean $delays]
}

# Deviation of every level from the line through the end levels, as a
# fraction of the span between them. The rows must hold exactly count
# video levels, evenly spaced from 0 to full_scale.
proc model::inl_table {rows full_scale count} {
    set points [lsort -real -index 0 [lmap row $rows {list [dict get $row video] [dict get $row sample]}]]
    if {[llength $points] != $count} {
        error "[llength $points] levels, not $count"
    }
    set index 0
    foreach point $points {
        set expected [expr {$full_scale * $index / ($count - 1.0)}]
        if {abs([lindex $point 0] - $expected) > 1e-6} {
            error "level $index is [lindex $point 0] V, not $expected V"
        }
        incr index
    }
    set first [lindex $points 0 1]
    set span [expr {[lindex $points end 1] - $first}]
    if {abs($span) < 1e-9} {
        error "the levels give no output span"
    }
    set table {}
    set index 0
    foreach point $points {
        set line [expr {$first + $span * $index / ($count - 1.0)}]
        lappend table [expr {([lindex $point 1] - $line) / $span}]
        incr index
    }
    return $table
}

# Difference of the model's deviation from the end-point line at every
# level from the transistors', in % of the output full scale
proc model::level_errors {model_rows channel_rows full_scale count output_scale} {
    set model [inl_table $model_rows $full_scale $count]
    set channel [inl_table $channel_rows $full_scale $count]
    set model_span [span $model_rows]
    set channel_span [span $channel_rows]
    return [lmap a $model b $channel {expr {100.0 * ($a * $model_span - $b * $channel_span) / $output_scale}}]
}

# output span from the lowest to the highest video level
proc model::span {rows} {
    set points [lsort -real -index 0 [lmap row $rows {list [dict get $row video] [dict get $row sample]}]]
    return [expr {[lindex $points end 1] - [lindex $points 0 1]}]
}

# the value of largest magnitude in a list
proc model::worst {values} {
    if {[llength $values] == 0} {
        error "no values to pick the worst from"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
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

# rows of the model testbench's output: pixel, video, sample, reference,
# lambda and the rms of the model's noise at that sample
proc model::read_samples {text} {
    set keys {pixel video sample reference lambda noise}
    set rows {}
    set count {}
    foreach line [split $text \n] {
        if {[regexp {^pixel\s} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 2 * [llength $keys] || [lmap {key value} $fields {set key}] ne $keys} {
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

# Background runs

namespace eval model {
    # simulator command for background decks; the deck's path follows
    variable simulator {ngspice -b}
}

# Start a deck in the background with the simulator as the pipe's own
# process, so that its id can stop it. Returns {path pipe id}.
proc model::start_deck {path} {
    variable simulator
    set log [file rootname $path].log
    puts "running [file tail $path] in the background"
    set pipe [open "|sh -c {cd '[decks::folder]' && exec $simulator '$path' > '$log' 2>&1}" r]
    return [list $path $pipe [pid $pipe]]
}

# wait for a background deck and check its log
proc model::finish_deck {run} {
    lassign $run path pipe
    return [decks::finish $path $pipe]
}

# stop a background deck by its process id and reap it
proc model::stop_deck {run} {
    lassign $run path pipe process
    puts "stopping [file tail $path] (process $process)"
    catch {exec kill $process}
    catch {close $pipe}
}

# Run a script; if it fails, stop the background runs first and pass the
# error on
proc model::guarded {runs script} {
    if {[catch {uplevel 1 $script} result options]} {
        foreach run $runs {
            stop_deck $run
        }
        return -options $options $result
    }
    return $result
}

# Block runs

namespace eval model {
    # CCD staircase of the step run: video levels and the times they start
    variable stair_levels {0.2 0.4}
    variable stair_start 50e-9
    variable stair_length 600e-9
    # the CCD edge of the step run and of the benches' CCD model
    variable edge 1e-9
    # the t0 codes whose instants the window fit takes, 25 ns apart
    variable modes {1 2 3 4}
    # time after the falling edge of integrate where Cs holds its sample
    variable sampled_after 5e-9
    # levels of the linearity run: count, and the full scale in V
    variable levels 16
    variable full_scale 0.4
    # the output full scale that a level's difference is counted against
    variable output_scale 0.4
    # S/H sampling gate, and what the channel run writes for the parameters
    variable gate {v(xdut.xchannel.xloops.xsh.top_g)}
    variable channel_vectors {pre v(xdut.xchannel.pre_out) y v(xdut.xchannel.xloops.xcore.y) cs {v(xdut.xchannel.xloops.xsh.top) - v(xdut.xchannel.xloops.xsh.bot)} integrate v(xdut.integrate)}
}

# Step run: the channel with static phases (restore and clamp open, the
# S/H tracking) and a staircase of video levels from the CCD source through
# its 2 kOhm. The first step gives the delay and tau0, both levels the gains.
proc model::step_run {code} {
    variable stair_levels
    variable stair_start
    variable stair_length
    variable edge
    set points [list 0 1.0]
    set time $stair_start
    set level 0.0
    foreach video $stair_levels {
        lappend points [format %.4gn [expr {$time * 1e9}]] [expr {1.0 - $level}]
        lappend points [format %.4gn [expr {($time + $edge) * 1e9}]] [expr {1.0 - $video}]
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
        "wrdata model_step_$code.txt [join $vectors]" \
        ".endc"] \n]
    set netlist [decks::netlist_with_keepers $decks::keepers]
    decks::run [decks::write model_step_$code "ALFIS model step run, code $code" $body $netlist]
    return [figures::read_waves [file join [decks::folder] model_step_$code.txt] $vectors]
}

# Delay, tau0 and window gain of the sampled step. The fit takes the Cs
# step where t0 of 1 to 4 clocks samples it, each instant counted from the
# start of the CCD edge and moved on by the S/H's sampling delay. td is
# then counted back to the integrate edge where the model samples.
proc model::window_parameters {waves code delay} {
    variable stair_start
    variable stair_length
    variable modes
    set times [dict get $waves time]
    set instants [lmap mode $modes {expr {25e-9 * $mode + $delay}}]
    lassign [window_fit $times [dict get $waves cs] [expr {$stair_start - 40e-9}] $stair_start \
        [expr {$stair_start + $stair_length - 10e-9}] $instants] amplitude td tau0
    return [dict create td_ns_$code [expr {1e9 * ($td - $delay)}] window_gain_$code $amplitude tau0_ns_$code [expr {1e9 * $tau0}]]
}

# Preamplifier, core and tracking gains from the settled stairs
proc model::step_parameters {waves} {
    variable stair_levels
    variable stair_start
    variable stair_length
    variable edge
    set times [dict get $waves time]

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
    set preamp_gain [expr {-[fit_line $in $pre]}]

    return [dict create \
        vref [dict get $rest reference] \
        cin_cf $ratio \
        preamp_error [expr {1.0 - $preamp_gain / $ratio}] \
        edge_ns [expr {1e9 * $edge}] \
        share [fit_line $pre $y] \
        buffer_gain [fit_line $y $cs]]
}

# S/H hold transfer from a channel run: Cs just after the falling edge of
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
            set cs [expr {[dict get $parameters buffer_gain] * ([dict get $row y] - [dict get $row reference])}]
            lappend offsets [expr {[dict get $row out] - [dict get $row reference] - $hold_gain * $cs}]
        }
    }
    if {[llength $offsets] == 0} {
        error "no dark pixel in the S/H transfer run"
    }
    return [dict create hold_gain $hold_gain out_offset [figures::mean $offsets]]
}

# Noise terms at the held output from the noise networks, referred by the
# gains of a channel run. The integrate term is split into the filter's own
# string and what comes ahead of it, because the two follow tau0 apart.
# The restore and clamp terms are carried by the run's own gain, so every
# term is weighted at that run's lambda_eff, and the terms are given there.
proc model::noise_parameters {networks gains tau0_ns lambda} {
    if {![string is double -strict $lambda] || $lambda <= 0} {
        error "lambda of the noise terms must be positive, not '$lambda'"
    }
    set saved $noise::lambda
    set noise::lambda $lambda
    set status [catch {noise::combine $networks $gains} estimate options]
    set noise::lambda $saved
    if {$status} {
        return -options $options $estimate
    }
    set terms [dict get $estimate terms]
    set filter [dict get $estimate filter_uv]
    set ahead [expr {[dict get $terms integrate] ** 2 - $filter ** 2}]
    if {$ahead < 0} {
        error "the filter's share of the integrate term exceeds the term"
    }
    dict set terms integrate [expr {sqrt($ahead)}]
    dict set terms filter $filter
    set result [dict create noise_lambda $lambda noise_tau0_ns $tau0_ns]
    dict for {term uv} $terms {
        dict set result noise_$term [expr {1e-6 * $uv * [dict get $estimate gain]}]
    }
    return $result
}

# Pixel pattern of the levels run: a dark pixel that carries the reset
# state, then every level from 0 to full scale, with reset levels within
# +/-10 mV drawn once from a fixed seed
proc model::levels_pattern {seed} {
    variable levels
    variable full_scale
    set videos {0}
    for {set level 0} {$level < $levels} {incr level} {
        lappend videos [format %.6f [expr {$full_scale * $level / ($levels - 1.0)}]]
    }
    return [pattern $videos $seed]
}

# Every parameter at one trim code from the block runs at this corner: the
# static step run, the noise networks and a channel run of the 16 levels at
# t0 = 2 clocks. Returns the parameters, the channel's rows and waves, the
# noise networks and the S/H sampling delay.
proc model::parameters {code pattern} {
    variable levels
    variable full_scale
    variable gate
    variable channel_vectors
    set t0_code 2
    set run [start_deck [channel_deck $pattern $t0_code $code model_levels {} [concat $channel_vectors [list gate $gate]]]]
    guarded [list $run] {
        set step_waves [step_run $code]
        set parameters [step_parameters $step_waves]
        set networks [noise::networks $code]
    }
    finish_deck $run
    set waves [read_channel model_levels [concat $channel_vectors [list gate $gate]]]
    set rows [figures::pixels $waves]

    # S/H sampling delay and the sampled step
    set times [dict get $waves time]
    set high [tcl::mathfunc::max {*}[dict get $waves strobe]]
    set delay [sample_delay $times [dict get $waves integrate] [dict get $waves gate] [expr {$high / 2.0}]]
    puts [format "S/H sampling delay %.3f ns" [expr {1e9 * $delay}]]
    set parameters [dict merge $parameters [window_parameters $step_waves $code $delay]]
    set parameters [dict merge $parameters [hold_parameters $waves $parameters]]

    # linearity from the channel's own levels, first pixel left out
    dict set parameters inl_full_scale $full_scale
    set index 0
    foreach value [inl_table [lrange $rows 1 end] $full_scale $levels] {
        dict set parameters inl_$index $value
        incr index
    }

    # weight the noise terms at the levels run's own lambda_eff
    set tau0_ns [dict get $parameters tau0_ns_$code]
    set lambda [expr {(25.0 * $t0_code - [dict get $parameters td_ns_$code]) / $tau0_ns}]
    set parameters [dict merge $parameters [noise_parameters $networks [noise::stream_gains $waves] $tau0_ns $lambda]]
    dict for {key value} $parameters {
        puts [format "  %-16s %.6g" $key $value]
    }
    return [list $parameters $rows $waves $networks $delay]
}

# write the parameter file that the model reads
proc model::write_parameters {path parameters corner} {
    set handle [open $path w]
    puts $handle "# ALFIS model parameters at corner $corner, written by the model bench from block runs"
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
    set output [exec vvp -n $image +model_parameters=$parameters_path +pixels=$pixels \
        +t0_code=$t0_code +trim_code=$trim_code {*}$options 2>@1]
    if {[regexp -line {FATAL|ERROR} $output line]} {
        error "model_tb: $line"
    }
    return [read_samples $output]
}

# Deck of the transistor channel on a pixel pattern; extra holds more
# vector names and expressions to write
proc model::channel_deck {pattern t0_code trim_code name {temperature {}} {extra {}}} {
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
        "let reference = v(xdut.xchannel.vref)"
    set vectors {out strobe transfer video reset reference}
    foreach {vector expression} $extra {
        lappend lines "let $vector = $expression"
        lappend vectors $vector
    }
    lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata $name.txt [join $vectors]" ".endc"
    return [decks::write $name "ALFIS channel on the model's pixels, t0 code $t0_code, trim code $trim_code" [join $lines \n]]
}

# waves of a finished channel run
proc model::read_channel {name {extra {}}} {
    set vectors [concat {out strobe transfer video reset reference} [lmap {vector expression} $extra {set vector}]]
    return [figures::read_waves [file join [decks::folder] $name.txt] $vectors]
}
