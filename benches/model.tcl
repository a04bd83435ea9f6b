#!/usr/bin/env tclsh
# Real-number model against the transistor channel

set here [file dirname [file normalize [info script]]]
source [file join $here lib figures.tcl]
source [file join $here lib decks.tcl]
source [file join $here lib noise.tcl]
source [file join $here lib model.tcl]

set trim_code 8
set t0_code 2

if {[catch {
    # parameters from block runs at this corner, with the 16 levels
    set pattern [model::levels_pattern 11]
    lassign [model::parameters $trim_code $pattern] parameters channel_rows
    set path [file join [decks::folder] model_parameters.txt]
    model::write_parameters $path $parameters $env(SIGNOFF_CORNER)

    # the same pixels through the model, first pixel left out
    set model_rows [lrange [model::run_model $path $pattern $t0_code $trim_code] 1 end]
    set channel_rows [lrange $channel_rows 1 end]
    set model_gain [figures::slope [figures::column $model_rows video] [figures::column $model_rows sample]]
    set channel_gain [figures::gain $channel_rows 0]
    set errors [model::level_errors $model_rows $channel_rows $model::full_scale $model::levels $model::output_scale]
    foreach model_row $model_rows channel_row $channel_rows error $errors {
        puts [format "pixel video %.4f V: model %.5f V, transistors %.5f V, deviation difference %+.4f %%" \
            [dict get $channel_row video] [dict get $model_row sample] [dict get $channel_row sample] $error]
    }
    puts [format "lambda_eff = %.4f" [dict get [lindex $model_rows end] lambda]]
    puts [format "channel_gain = %.5f" $channel_gain]
    puts [format "gain = %.5f" $model_gain]
    puts [format "gain_error_pct = %.4f" [expr {100.0 * ($model_gain / $channel_gain - 1.0)}]]
    puts [format "level_error_worst_pct = %.4f" [model::worst $errors]]
} message]} {
    puts stderr "model: $message"
    exit 1
}
