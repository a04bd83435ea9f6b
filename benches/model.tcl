#!/usr/bin/env tclsh
# Real-number model against the transistor channel

set here [file dirname [file normalize [info script]]]
source [file join $here lib figures.tcl]
source [file join $here lib decks.tcl]
source [file join $here lib noise.tcl]
source [file join $here lib model.tcl]

set trim_code 8
set t0_code 2
set videos {0 0.4 0.05 0.3 0.1 0.35 0.2 0.25 0.15 0}

if {[catch {
    # the transistor channel on the pattern, beside the block runs
    set pattern [model::pattern $videos 11]
    set channel_run [model::start_channel $pattern $t0_code $trim_code]

    # parameters from block runs at this corner
    set parameters [lindex [model::parameters $trim_code] 0]
    set path [file join [decks::folder] model_parameters.txt]
    model::write_parameters $path $parameters $env(SIGNOFF_CORNER)

    # the same pixels through the model
    set model_rows [lrange [model::run_model $path $pattern $t0_code $trim_code] 1 end]
    set channel_rows [lrange [model::finish_channel $channel_run] 1 end]
    set model_gain [figures::slope [figures::column $model_rows video] [figures::column $model_rows sample]]
    set channel_gain [figures::gain $channel_rows 0]
    foreach model_row $model_rows channel_row $channel_rows {
        puts [format "pixel video %.3f V: model %.5f V, transistors %.5f V" \
            [dict get $channel_row video] [dict get $model_row sample] [dict get $channel_row sample]]
    }
    puts [format "lambda_eff = %.4f" [dict get [lindex $model_rows end] lambda]]
    puts [format "channel_gain = %.5f" $channel_gain]
    puts [format "gain = %.5f" $model_gain]
    puts [format "gain_error_pct = %.4f" [expr {100.0 * ($model_gain / $channel_gain - 1.0)}]]
} message]} {
    puts stderr "model: $message"
    exit 1
}
