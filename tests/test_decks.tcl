#!/usr/bin/env tclsh
# Deck assembly tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib decks.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests decks]
file mkdir $scratch
set env(SIGNOFF_DIR) $scratch
source [file join $root tests lib checks.tcl]

# lines of a file
proc lines_of {path} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# keeper lands inside its own cell, before that cell's .ends
set env(SIGNOFF_NETLIST) [file join $cases keepers_cells.spice]
set lines [lines_of [decks::netlist_with_keepers {amp sum in}]]
check_equal "keeper inside its cell, before .ends" {lsearch $lines {rkeep_sum sum in 1g noisy=0}} 4
check_equal "other cell untouched" {lsearch -all -glob $lines {rkeep_*}} 4
set lines [lines_of [decks::netlist_with_keepers {switch a b amp sum in}]]
check_equal "keepers in two cells" {list [lsearch $lines {rkeep_sum sum in 1g noisy=0}] [lsearch $lines {rkeep_a a b 1g noisy=0}]} {4 8}

# a loop opened at a device pin inside its own cell
lassign [decks::netlist_with_break {amp sum in} amp m1 2 xdut.xamp] path driver return
set lines [lines_of $path]
check_equal "opened pin moves to loop_return" {lsearch $lines {m1 out loop_return vss vss nmos w=1 l=1}} 2
check_equal "probe source inside the cell" {lsearch $lines {vloop_probe loop_return in dc 0 ac {vinj}}} 5
check_equal "injection inside the cell" {lsearch $lines {iloop_probe 0 loop_return dc 0 ac {iinj}}} 6
check_equal "nets as seen from the deck" {list $driver $return} {xdut.xamp.in xdut.xamp.loop_return}
check_equal "the other cell has no probe" {lsearch -all -glob $lines {*loop_probe*}} {5 6}
check_error "missing device" {decks::netlist_with_break {} amp m9 2 x} "no device m9 in subcircuit amp"
check_error "device of another cell" {decks::netlist_with_break {} amp m2 2 x} "no device m2 in subcircuit amp"
check_error "pin past the model name" {decks::netlist_with_break {} amp m1 5 x} "device m1 has no pin 5"

# pixel deck body at a process corner's code
set body [split [decks::body_at_code [file join $cases pixel_deck.sp] 14] \n]
check_equal "code set on the .param line" {lindex $body 1} {.param trim_code=14 t0_code=2}
check_equal "title and .end left out" {list [lindex $body 0] [llength $body]} {{* trim_code=8 in a comment stays} 3}
check_error "code set twice" {decks::body_at_code [file join $cases pixel_deck_twice.sp] 1} "pixel_deck_twice.sp sets trim_code 2 times, not once"
check_error "code never set" {decks::body_at_code [file join $cases pixel_deck_no_code.sp] 1} "pixel_deck_no_code.sp sets trim_code 0 times, not once"
check_error "deck with no .end" {decks::body_at_code [file join $cases pixel_deck_no_end.sp] 1} "pixel_deck_no_end.sp does not end with .end"
check_error "missing deck" {decks::body_at_code [file join $cases no_such_deck.sp] 1} "*no such file*"

# wrong names and a missing netlist fail
check_error "missing cell" {decks::netlist_with_keepers {nocell sum in}} "no subcircuit nocell*"
check_error "missing net" {decks::netlist_with_keepers {switch sum in}} "no net sum in subcircuit switch"
check_error "net of another cell" {decks::netlist_with_keepers {switch out a}} "no net out in subcircuit switch"
set env(SIGNOFF_NETLIST) [file join $cases no_such_file.spice]
check_error "missing netlist" {decks::netlist_with_keepers {amp sum in}} "SIGNOFF_NETLIST*"

# every keeper of the benches names a net of its cell in the built netlists
set built [file join $scratch built_cells.spice]
set handle [open $built w]
foreach path [lsort [glob -nocomplain -directory [file join $root build xschem] *.spice]] {
    puts $handle [join [lines_of $path] \n]
}
close $handle
set env(SIGNOFF_NETLIST) $built
check_equal "bench keepers match the cells" {llength [lsearch -all -glob [lines_of [decks::netlist_with_keepers $decks::keepers]] {rkeep_*}]} [expr {[llength $decks::keepers] / 3}]

# short pixel stream: temperature only when given, extra vectors written
lassign [decks::short_stream_text gain_run 5 {pre v(xdut.xchannel.pre_out)}] text vectors
set lines [split $text \n]
check_equal "stream without a temperature" {llength [lsearch -all -glob $lines {.temp *}]} 0
check_equal "stream code" {lsearch -inline -glob $lines {.param trim_code=*}} {.param trim_code=5 t0_code=2}
check_equal "extra vector defined" {lsearch -inline -glob $lines {let pre = *}} {let pre = v(xdut.xchannel.pre_out)}
check_equal "extra vector written last" {lsearch -inline -glob $lines {wrdata *}} {wrdata gain_run.txt out strobe transfer video reset reference pre}
check_equal "vectors returned" {set vectors} {out strobe transfer video reset reference pre}
lassign [decks::short_stream_text cold_run 8 {} 0] text vectors
check_equal "stream at a temperature" {lindex [split $text \n] 0} {.temp 0}
check_equal "stream with the clock markers" {llength [lsearch -all -glob [split $text \n] {vmark_*}]} 2
set decks::stream_options {{.options reltol=1e-3}}
lassign [decks::short_stream_text cold_run 8 {} 0] text vectors
check_equal "stream at a temperature, then its options" {lrange [split $text \n] 0 1} {{.temp 0} {.options reltol=1e-3}}
set decks::stream_options {}
lassign [decks::short_stream_text plain_run 8] text vectors
check_equal "stream without options" {llength [lsearch -all -glob [split $text \n] {.options*}]} 0
check_equal "stream at the corner's supply" {llength [lsearch -all -glob [split $text \n] {.param vdd=*}]} 0
lassign [decks::short_stream_text nominal_run 8 {} 27 2 1.8] text vectors
check_equal "stream at a supply given, after its temperature" {lrange [split $text \n] 0 1} {{.temp 27} {.param vdd=1.8}}
check_error "supply that is not a voltage" {decks::short_stream_text bad_run 8 {} 27 2 1.8V} "supply 1.8V is not a voltage"
check_error "supply of zero" {decks::short_stream_text bad_run 8 {} 27 2 0} "supply 0 is not a voltage"

# Trim search on gain tables in place of channel runs: the gain at each code
# falls by a fixed step a code from the gain at code 8.
source [file join $root benches lib trim.tcl]
proc table_gains {mid step} {
    set gains [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set gains $code [expr {$mid * (1.0 + $step) ** (8 - $code)}]
    }
    return $gains
}
proc nearest {gains} {
    set best 0
    dict for {code gain} $gains {
        if {abs($gain - 1.0) < abs([dict get $gains $best] - 1.0)} {
            set best $code
        }
    }
    return $best
}
proc search_table {gains {process tt}} {
    set ::table $gains
    set trim::runs 0
    proc trim::channel_gain {code temperature {supply {}}} {
        if {[incr trim::runs] > $trim::run_limit} {
            error "trim search needed more than $trim::run_limit runs"
        }
        lappend ::supplies $supply
        return [dict get $::table $code]
    }
    lassign [trim::search $process] code measured
    return [list $code [dict size $measured] $trim::runs]
}
foreach {name mid step process} {
    typical 0.9994 0.0225 tt
    slow 0.839 0.022 ss
    fast 1.169 0.023 ff
    slow_from_typical 0.839 0.022 tt
    fast_from_typical 1.169 0.023 tt
    slow_with_small_steps 0.87 0.019 tt
    midway_low 0.9885 0.023 tt
    midway_high 1.0115 0.023 tt
    fast_with_large_steps 1.12 0.035 ff
    typical_from_slow 0.9994 0.0225 ss
    typical_from_fast 0.9994 0.0225 ff
} {
    set gains [table_gains $mid $step]
    lassign [search_table $gains $process] code distinct runs
    check_equal "search picks the nearest code, $name" {set code} [nearest $gains]
    check_equal "each code run once, $name" {expr {$distinct == $runs}} 1
}
check_equal "typical sure at code 8 in one run" {lrange [search_table [table_gains 0.9994 0.0225] tt] 0 2} {8 1 1}
check_equal "slow sure at code 1 in one run" {lrange [search_table [table_gains 0.859 0.022] ss] 0 2} {1 1 1}
check_equal "fast sure at code 14 in one run" {lrange [search_table [table_gains 1.146 0.023] ff] 0 2} {14 1 1}
check_equal "slow below code 1 in two runs" {lrange [search_table [table_gains 0.839 0.022] ss] 0 2} {0 2 2}
check_equal "slow from code 8 in two runs" {lrange [search_table [table_gains 0.839 0.022] tt] 0 2} {0 2 2}
check_equal "a prediction that lands near midway runs the neighbour too" {lrange [search_table [table_gains 0.87 0.019] tt] 0 2} {1 4 4}
check_equal "past the slow end stays on code 0" {lindex [search_table [table_gains 0.7 0.022] ss] 0} 0
check_equal "past the fast end stays on code 15" {lindex [search_table [table_gains 1.4 0.022] ff] 0} 15
check_equal "process codes" {lmap process {ss tt ff} {trim::process_code $process}} {1 8 14}
check_error "process with no code" {trim::process_code sf} "no trim code for process corner 'sf'"
set ::supplies {}
search_table [table_gains 0.839 0.022] ss
check_equal "search at the corner's supply" {lsort -unique $::supplies} {{}}
set trim::supply 1.8
set ::supplies {}
search_table [table_gains 0.839 0.022] ss
check_equal "search at the trim supply" {lsort -unique $::supplies} 1.8
set trim::supply {}
check "mean step from code 8" {trim::mean_step [table_gains 0.839 0.022] 0} 0.022 1e-9
check "mean step from above code 8" {trim::mean_step [table_gains 1.169 0.023] 15} 0.023 1e-9
check_equal "code 8 sure within 0.35 of the predicted step" {trim::sure [dict create 8 1.0078] 8} 1
check_equal "code 8 not sure beyond it" {trim::sure [dict create 8 0.9920] 8} 0
check_equal "sure within 0.35 of the mean step" {trim::sure [dict create 8 0.9 3 0.9999] 3} 1
check_equal "not sure near midway" {trim::sure [dict create 8 1.12 13 1.0097] 13} 0
check_equal "code 0 below 1.0 is sure" {trim::sure [dict create 0 0.95] 0} 1
check_equal "code 0 above 1.0 by a step is not" {trim::sure [dict create 0 1.02] 0} 0
check_equal "code 15 above 1.0 is sure" {trim::sure [dict create 15 1.05] 15} 1
check_error "mean step of code 8 alone" {trim::mean_step [table_gains 1.0 0.022] 8} "*code other than 8"
check_error "prediction from no gain" {trim::predict 8 0.0} "code 8 gave a gain of 0.0"
check_error "search without a process corner" {trim::search} "SIGNOFF_PROCESS*"
set trim::run_limit 2
check_error "run limit" {search_table [table_gains 0.87 0.019] tt} "trim search needed more than 2 runs"
set trim::run_limit 8

# run a deck in the scratch folder and read its dump
proc run_deck {name text dump vectors} {
    global scratch
    set path [file join $scratch $name.sp]
    set handle [open $path w]
    puts $handle $text
    close $handle
    file delete -force [file join $scratch $dump]
    if {[catch {exec sh -c "cd '$scratch' && timeout 15 ngspice -b '$path' < /dev/null > '$name.log' 2>&1"} message]} {
        if {[lindex $::errorCode 0] eq "CHILDSTATUS" && [lindex $::errorCode 2] == 124} {
            error "ngspice timed out on $name"
        }
        error "ngspice failed on $name: $message"
    }
    return [figures::read_waves [file join $scratch $dump] $vectors]
}

# reset-level source of a deck, alone on a load, with a fixed seed
proc reset_levels {deck} {
    set lines [list "reset levels of [file tail $deck]" ".options seed=11"]
    lappend lines {*}[lsearch -all -inline -regexp [lines_of $deck] {^(\.param\s+(draw|level)\d|vreset\s)}]
    lappend lines "rload reset_level 0 1k" ".control" "tran 1n 2100n" \
        "let level = v(reset_level)" "set wr_singlescale" "set wr_vecnames" \
        "wrdata levels.txt level" ".endc" ".end"
    return [run_deck levels [join $lines \n] levels.txt level]
}

# widest spread of the level inside any pixel, and the count of distinct levels
proc level_spread {waves} {
    set widest 0.0
    set levels {}
    foreach time [dict get $waves time] value [dict get $waves level] {
        set inside [expr {fmod($time - 219e-9, 200e-9)}]
        if {$time < 219e-9 || $inside < 2e-9 || $inside > 197e-9} {
            continue
        }
        set pixel [expr {int(($time - 219e-9) / 200e-9)}]
        lappend values($pixel) $value
    }
    foreach pixel [array names values] {
        set low [tcl::mathfunc::min {*}$values($pixel)]
        set high [tcl::mathfunc::max {*}$values($pixel)]
        set widest [expr {max($widest, $high - $low)}]
        lappend levels [format %.6f $low]
    }
    return [list $widest [llength [lsort -unique $levels]] [array size values]]
}

# the channel bench holds each reset level constant within its pixel
source [file join $root benches lib figures.tcl]
lassign [level_spread [reset_levels [file join $root benches channel.sp]]] widest distinct pixels
check "channel reset levels flat within each pixel" {set widest} 0.0 1e-6
check_equal "channel reset levels differ between pixels" {expr {$distinct == $pixels && $pixels >= 9}} 1
lassign [level_spread [reset_levels [file join $cases ramped_levels.sp]]] widest distinct pixels
check_equal "levels drawn at each use ramp" {expr {$widest > 1e-4}} 1

# a pixel dump with the phase generator, and with its compiled model taken away
set phase_vectors {out strobe transfer video reset reference}
set deck [decks::flatten [file join $cases phase_gen_alone.sp]]
check_equal "phase generator toggles in ngspice" {llength [figures::pixels [run_deck phases $deck phases.txt $phase_vectors]]} 3
set missing [file join $scratch no_model phase_gen_cosim.vvp]
set deck [string map [list [file join $root build rtl phase_gen_cosim.vvp] $missing] $deck]
# Without its model d_cosim only warns, and then either runs with every
# phase stuck low or hangs; both must leave the bench with no figure.
check_equal "a missing phase generator fails the bench" {
    catch {figures::pixels [run_deck no_model $deck phases.txt $phase_vectors]} message
    expr {[string match "the phases never toggle*" $message] || [string match "ngspice timed out*" $message]}
} 1

puts "decks: $passed passed, $failed failed"
exit [expr {$failed > 0}]
