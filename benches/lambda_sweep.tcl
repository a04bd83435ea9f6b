#!/usr/bin/env tclsh
# Gain, noise and linearity against lambda, model beside transistors

set here [file dirname [file normalize [info script]]]
source [file join $here lib figures.tcl]
source [file join $here lib decks.tcl]
source [file join $here lib noise.tcl]
source [file join $here lib model.tcl]

set trim_code 8
set end_codes {0 15}
set modes {1 2 3 4}
set levels 256
set white_from 0.5
set white_to 2.0

# model rows on a pattern, first pixel left out
proc model_rows {path pattern t0_code code} {
    lrange [model::run_model $path $pattern $t0_code $code] 1 end
}

# gain of rows, video against sample
proc slope {rows} {
    figures::slope [figures::column $rows video] [figures::column $rows sample]
}

# write a table for the plots
proc write_table {name header rows} {
    set handle [open [file join [decks::folder] $name] w]
    puts $handle "# $header"
    foreach row $rows {
        puts $handle [join $row]
    }
    close $handle
}

# a parameter file with some keys replaced
proc parameter_file {name parameters changes} {
    global env
    set path [file join [decks::folder] $name]
    model::write_parameters $path [dict merge $parameters $changes] $env(SIGNOFF_CORNER)
    return $path
}

# the transistor channel on the pattern in one mode, in the background
proc start_mode {mode} {
    global pattern trim_code
    model::start_deck [model::channel_deck $pattern $mode $trim_code channel_t0_$mode {} {pre v(xdut.xchannel.pre_out)}]
}

proc finish_mode {mode run} {
    model::finish_deck $run
    lrange [figures::pixels [model::read_channel channel_t0_$mode {pre v(xdut.xchannel.pre_out)}]] 1 end
}

if {[catch {
    # parameters at this corner, with the 16 levels at t0 = 2 clocks
    set pattern [model::levels_pattern 11]
    lassign [model::parameters $trim_code $pattern] parameters level_rows level_waves networks delay
    set level_rows [lrange $level_rows 1 end]
    set preamp_gain [lindex [noise::stream_gains $level_waves] 1]
    set channel [dict create 2 $level_rows]
    set code_networks [dict create $trim_code $networks]
    set code_gains [dict create]

    # Two decks at a time: each other mode in the background beside a
    # block run at an end code
    foreach mode {1 3} code $end_codes {
        set run [start_mode $mode]
        model::guarded [list $run] {
            set step [model::step_run $code]
            set parameters [dict merge $parameters [model::window_parameters $step $code $delay]]
            dict set code_networks $code [noise::networks $code]
        }
        dict set channel $mode [finish_mode $mode $run]
    }
    set run [start_mode 4]
    model::guarded [list $run] {
        foreach code $end_codes {
            dict set code_gains $code [noise::transient_gains $code]
        }
    }
    dict set channel 4 [finish_mode 4 $run]
    set path [parameter_file model_parameters.txt $parameters {}]

    # model, noise bench and model noise in every mode
    set table {}
    set terms [dict create]
    foreach mode $modes {
        set rows [model_rows $path $pattern $mode $trim_code]
        set gain [slope $rows]
        set lambda [dict get [lindex $rows end] lambda]
        set model_uv [expr {1e6 * [dict get [lindex $rows end] noise] / $gain}]
        set channel_gain [figures::gain [dict get $channel $mode] 0]

        # The preamplifier's gain comes from t0 = 2 clocks, because at 1
        # clock its sample time falls into the next restore.
        set noise::lambda $lambda
        set estimate [noise::combine $networks [list $channel_gain $preamp_gain]]
        set bench_uv [dict get $estimate input_uv]
        lappend table [list $mode $lambda $gain $channel_gain [expr {100.0 * ($gain / $channel_gain - 1.0)}] \
            $bench_uv $model_uv [expr {100.0 * ($model_uv / $bench_uv - 1.0)}]]
        dict for {term uv} [dict get $estimate terms] {
            dict lappend terms $term $uv
        }
    }
    write_table noise_terms.txt "term, input-referred uV at t0 = [join $modes {, }] clocks (noise bench estimate)" \
        [lmap {term values} $terms {list $term {*}$values}]
    write_table lambda_modes.txt "t0_clocks lambda_eff model_gain channel_gain error_pct bench_noise_uv model_noise_uv noise_error_pct" $table
    set gain_errors {}
    set noise_errors {}
    foreach row $table {
        lassign $row mode lambda gain channel_gain error bench_uv model_uv noise_error
        puts [format "t0 %d clocks: lambda_eff %.3f, model gain %.4f, transistor gain %.4f, error %+.2f %%, noise bench %.1f uV, model noise %.1f uV (%+.2f %%)" \
            $mode $lambda $gain $channel_gain $error $bench_uv $model_uv $noise_error]
        puts [format "gain_t0_%d = %.5f" $mode $channel_gain]
        puts [format "gain_error_t0_%d_pct = %.3f" $mode $error]
        puts [format "noise_error_t0_%d_pct = %.3f" $mode $noise_error]
        lappend gain_errors $error
        lappend noise_errors $noise_error
    }

    # noise at the end codes, t0 = 2 clocks
    set ends {}
    foreach code $end_codes {
        set rows [model_rows $path $pattern 2 $code]
        set gain [slope $rows]
        set lambda [dict get [lindex $rows end] lambda]
        set model_uv [expr {1e6 * [dict get [lindex $rows end] noise] / $gain}]
        set noise::lambda $lambda
        set estimate [noise::combine [dict get $code_networks $code] [dict get $code_gains $code]]
        set bench_uv [dict get $estimate input_uv]
        set channel_gain [lindex [dict get $code_gains $code] 0]
        set noise_error [expr {100.0 * ($model_uv / $bench_uv - 1.0)}]
        lappend ends [list $code [dict get $parameters tau0_ns_$code] $lambda $gain $channel_gain $bench_uv $model_uv $noise_error]
        lappend noise_errors $noise_error
        puts [format "code %d: tau0 %.2f ns, lambda_eff %.3f, model gain %.4f, transistor gain %.4f, noise bench %.1f uV, model noise %.1f uV (%+.2f %%)" \
            {*}[lrange [lindex $ends end] 0 end-1] $noise_error]
        puts [format "noise_error_code_%d_pct = %.3f" $code $noise_error]
    }
    set noise::lambda 1.0
    write_table end_codes.txt "code tau0_ns lambda_eff model_gain channel_gain bench_noise_uv model_noise_uv noise_error_pct (t0 = 2 clocks)" $ends
    puts [format "gain_error_worst_pct = %.3f" [model::worst $gain_errors]]
    puts [format "noise_error_worst_pct = %.3f" [model::worst $noise_errors]]

    # SNR against lambda at t0 = 4 clocks, lambda set through tau0, with
    # the whole model and with the integrate term alone
    set window [expr {100.0 - [dict get $parameters td_ns_$trim_code]}]
    set quiet [dict create]
    foreach key [dict keys $parameters noise_*] {
        if {$key ni {noise_lambda noise_tau0_ns noise_integrate}} {
            dict set quiet $key 0
        }
    }
    set curve {}
    for {set step 1} {$step <= 40} {incr step} {
        set target [expr {0.1 * $step}]
        set swept [dict create tau0_ns_$trim_code [expr {$window / $target}]]
        set rows [model_rows [parameter_file model_parameters_lambda.txt $parameters $swept] $pattern 4 $trim_code]
        set gain [slope $rows]
        set lambda [dict get [lindex $rows end] lambda]
        set noise_uv [expr {1e6 * [dict get [lindex $rows end] noise] / $gain}]
        set rows [model_rows [parameter_file model_parameters_integrate.txt $parameters [dict merge $swept $quiet]] $pattern 4 $trim_code]
        set integrate_uv [expr {1e6 * [dict get [lindex $rows end] noise] / [slope $rows]}]
        lappend curve [list $lambda $gain $noise_uv [expr {20.0 * log10(0.4 / (1e-6 * $noise_uv))}] $integrate_uv]
    }

    # Table I shapes at fixed t0, scaled to the integrate term at lambda = 1
    set nearest [lindex [lsort -real -command {apply {{a b} {
        expr {abs([lindex $a 0] - 1.0) < abs([lindex $b 0] - 1.0) ? -1 : 1}}}} $curve] 0]
    set at [lindex $nearest 0]
    set scale [lindex $nearest 4]
    set white_at [model::white_shape $at]
    set flicker_at [model::flicker_shape $at]
    set white_errors {}
    set curve [lmap row $curve {
        set lambda [lindex $row 0]
        set white [expr {$scale * [model::white_shape $lambda] / $white_at}]
        set flicker NaN
        if {$lambda <= 0.3} {
            set flicker [expr {$scale * [model::flicker_shape $lambda] / $flicker_at}]
        }
        if {$lambda >= $white_from - 1e-9 && $lambda <= $white_to + 1e-9} {
            lappend white_errors [expr {100.0 * ([lindex $row 4] / $white - 1.0)}]
        }
        list {*}$row $white $flicker
    }]
    write_table lambda_snr.txt "lambda_eff model_gain model_noise_uv snr_db (0.4 V full scale) integrate_only_uv table_white_uv table_flicker_uv" $curve
    foreach row $curve {
        lassign $row lambda gain noise_uv snr integrate_uv white flicker
        puts [format "lambda %.2f: model gain %.4f, input noise %.1f uV, SNR %.2f dB, integrate term alone %.2f uV, Table I white %.2f uV, 1/f %s uV" \
            $lambda $gain $noise_uv $snr $integrate_uv $white [expr {$flicker eq "NaN" ? "-" : [format %.1f $flicker]}]]
    }
    puts [format "white_law_error_worst_pct = %.4f" [model::worst $white_errors]]

    # the model's 16 levels against the transistors' at t0 = 2 clocks
    set rows [model_rows $path $pattern 2 $trim_code]
    set errors [model::level_errors $rows $level_rows $model::full_scale $model::levels $model::output_scale]
    set channel_deviation [model::inl_table $level_rows $model::full_scale $model::levels]
    set model_deviation [model::inl_table $rows $model::full_scale $model::levels]
    set table {}
    foreach model_row $rows channel_row $level_rows error $errors a $channel_deviation b $model_deviation {
        lappend table [list [dict get $channel_row video] [dict get $channel_row sample] [dict get $model_row sample] \
            [expr {100.0 * $a}] [expr {100.0 * $b}] $error]
        puts [format "level %.4f V: transistors %.5f V, model %.5f V, deviation %+.4f and %+.4f %% of span, difference %+.4f %% of full scale" {*}[lindex $table end]]
    }
    write_table levels.txt "video_v channel_v model_v channel_deviation_pct model_deviation_pct (of the span) difference_pct (of the 0.4 V output full scale)" $table
    puts [format "channel_inl_pct = %.4f" [figures::inl_pct $level_rows 0]]
    puts [format "model_level_inl_pct = %.4f" [figures::inl_pct $rows 0]]
    puts [format "level_error_worst_pct = %.4f" [model::worst $errors]]

    # fine-grid transfer at t0 = 2 clocks
    set grid {}
    for {set level 0} {$level <= $levels} {incr level} {
        lappend grid [expr {0.4 * $level / $levels}]
    }
    set rows [model_rows $path [model::pattern [linsert $grid 0 0] 13] 2 $trim_code]
    set inl [figures::inl_pct $rows 0]
    set first [lindex $rows 0]
    set last [lindex $rows end]
    set span [expr {[dict get $last sample] - [dict get $first sample]}]
    set reach [expr {[dict get $last video] - [dict get $first video]}]
    write_table transfer.txt "video_v sample_v deviation_pct (from the line through the end points, of the span)" [lmap row $rows {
        set line [expr {[dict get $first sample] + $span * ([dict get $row video] - [dict get $first video]) / $reach}]
        list [dict get $row video] [dict get $row sample] [expr {100.0 * ([dict get $row sample] - $line) / $span}]
    }]
    puts [format "model_inl_pct = %.4f" $inl]
    puts [format "model_fine_gain = %.5f" [slope $rows]]
} message]} {
    puts stderr "lambda_sweep: $message"
    exit 1
}
