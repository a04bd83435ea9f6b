#!/usr/bin/env tclsh
# Gain, noise and linearity against lambda, model beside transistors

set here [file dirname [file normalize [info script]]]
source [file join $here lib figures.tcl]
source [file join $here lib decks.tcl]
source [file join $here lib noise.tcl]
source [file join $here lib model.tcl]

set trim_code 8
set modes {1 2 3 4}
set videos {0 0.4 0.05 0.3 0.1 0.35 0.2 0.25 0.15 0}
set dark_pixels 400
set levels 256

# input-referred rms of the model's dark samples, in uV
proc model_noise_uv {path t0_code gain} {
    global trim_code dark_pixels
    set dark [lrepeat $dark_pixels {0 0}]
    set rows [lrange [model::run_model $path $dark $t0_code $trim_code {+model_noise=1 +model_seed=7}] 1 end]
    return [expr {1e6 * [model::rms [figures::column $rows sample]] / $gain}]
}

# model gain and lambda_eff on a pattern
proc model_gain {path pattern t0_code} {
    global trim_code
    set rows [lrange [model::run_model $path $pattern $t0_code $trim_code] 1 end]
    set gain [figures::slope [figures::column $rows video] [figures::column $rows sample]]
    return [list $gain [dict get [lindex $rows end] lambda]]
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

if {[catch {
    # the transistor channel in every mode, beside the block runs
    set pattern [model::pattern $videos 11]
    set runs [dict create]
    foreach mode $modes {
        dict set runs $mode [model::start_channel $pattern $mode $trim_code channel_t0_$mode]
    }
    lassign [model::parameters $trim_code] parameters stream
    set path [file join [decks::folder] model_parameters.txt]
    model::write_parameters $path $parameters $env(SIGNOFF_CORNER)

    # model, noise bench and model noise in every mode
    set table {}
    set terms [dict create]
    foreach mode $modes {
        lassign [model_gain $path $pattern $mode] gain lambda
        # Take the preamplifier's gain from the stream at t0 = 2 clocks,
        # because at 1 clock its sample time falls into the next restore.
        set waves [expr {$mode == 2 ? $stream : [model::stream_run $trim_code $mode]}]
        set gains [list [lindex [noise::stream_gains $waves] 0] [lindex [noise::stream_gains $stream] 1]]
        set noise::lambda $lambda
        set estimate [noise::estimate $trim_code $gains]
        set channel_gain [figures::gain [lrange [model::finish_channel [dict get $runs $mode]] 1 end] 0]
        lappend table [list $mode $lambda $gain $channel_gain [expr {100.0 * ($gain / $channel_gain - 1.0)}] \
            [dict get $estimate input_uv] [model_noise_uv $path $mode $gain]]
        dict for {term uv} [dict get $estimate terms] {
            dict lappend terms $term $uv
        }
    }
    write_table noise_terms.txt "term, input-referred uV at t0 = [join $modes {, }] clocks" \
        [lmap {term values} $terms {list $term {*}$values}]
    set noise::lambda 1.0
    write_table lambda_modes.txt "t0_clocks lambda_eff model_gain channel_gain error_pct bench_noise_uv model_noise_uv" $table
    set worst 0.0
    foreach row $table {
        lassign $row mode lambda gain channel_gain error bench_uv model_uv
        puts [format "t0 %d clocks: lambda_eff %.3f, model gain %.4f, transistor gain %.4f, error %+.2f %%, noise bench %.1f uV, model noise %.1f uV" \
            $mode $lambda $gain $channel_gain $error $bench_uv $model_uv]
        puts [format "gain_t0_%d = %.5f" $mode $channel_gain]
        puts [format "gain_error_t0_%d_pct = %.3f" $mode $error]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    puts [format "gain_error_worst_pct = %.3f" $worst]

    # SNR against lambda at t0 = 4 clocks, lambda set through tau0
    set window [expr {100.0 - [dict get $parameters td_ns]}]
    set curve {}
    for {set step 1} {$step <= 40} {incr step} {
        set target [expr {0.1 * $step}]
        set shifted [file join [decks::folder] model_parameters_lambda.txt]
        model::write_parameters $shifted [dict replace $parameters tau0_ns_$trim_code [expr {$window / $target}]] $env(SIGNOFF_CORNER)
        lassign [model_gain $shifted $pattern 4] gain lambda
        set noise_uv [model_noise_uv $shifted 4 $gain]
        lappend curve [list $lambda $gain $noise_uv [expr {20.0 * log10(0.4 / (1e-6 * $noise_uv))}]]
    }
    # Table I shapes at fixed t0, scaled to the model at lambda = 1
    set nearest [lindex [lsort -real -command {apply {{a b} {
        expr {abs([lindex $a 0] - 1.0) < abs([lindex $b 0] - 1.0) ? -1 : 1}}}} $curve] 0]
    lassign $nearest at _ scale
    set white_at [model::white_shape $at]
    set flicker_at [model::flicker_shape $at]
    set curve [lmap row $curve {
        set lambda [lindex $row 0]
        set flicker NaN
        if {$lambda <= 0.3} {
            set flicker [expr {$scale * [model::flicker_shape $lambda] / $flicker_at}]
        }
        list {*}$row [expr {$scale * [model::white_shape $lambda] / $white_at}] $flicker
    }]
    write_table lambda_snr.txt "lambda_eff model_gain model_noise_uv snr_db (0.4 V full scale) table_white_uv table_flicker_uv" $curve
    foreach row $curve {
        puts [format "lambda %.2f: model gain %.4f, input noise %.1f uV, SNR %.2f dB, Table I white %.1f uV, 1/f %s uV" {*}[lrange $row 0 4] \
            [expr {[lindex $row 5] eq "NaN" ? "-" : [format %.1f [lindex $row 5]]}]]
    }

    # fine-grid transfer at t0 = 2 clocks
    set grid {}
    for {set level 0} {$level <= $levels} {incr level} {
        lappend grid [expr {0.4 * $level / $levels}]
    }
    set rows [lrange [model::run_model $path [model::pattern $grid 13] 2 $trim_code] 1 end]
    set inl [figures::inl_pct $rows 0]
    set slope [figures::slope [figures::column $rows video] [figures::column $rows sample]]
    set first [lindex $rows 0]
    set last [lindex $rows end]
    set span [expr {[dict get $last sample] - [dict get $first sample]}]
    set reach [expr {[dict get $last video] - [dict get $first video]}]
    write_table transfer.txt "video_v sample_v deviation_pct (from the line through the end points, of the span)" [lmap row $rows {
        set line [expr {[dict get $first sample] + $span * ([dict get $row video] - [dict get $first video]) / $reach}]
        list [dict get $row video] [dict get $row sample] [expr {100.0 * ([dict get $row sample] - $line) / $span}]
    }]
    puts [format "model_inl_pct = %.4f" $inl]
    puts [format "model_fine_gain = %.5f" $slope]
} message]} {
    puts stderr "lambda_sweep: $message"
    exit 1
}
