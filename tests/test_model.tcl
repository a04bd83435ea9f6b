#!/usr/bin/env tclsh
# Channel model tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib figures.tcl]
source [file join $root benches lib decks.tcl]
source [file join $root benches lib noise.tcl]
source [file join $root benches lib model.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests model]
file mkdir $scratch
source [file join $root tests lib checks.tcl]

# settling steps on a 0.5 ns grid, the ramp's middle at 100 ns
set times {}
for {set step 0} {$step <= 2000} {incr step} {
    lappend times [expr {$step * 0.5e-9}]
}
proc settling {times start delay tau {size 1.0}} {
    lmap time $times {expr {$time < $start + $delay ? 0.0 : $size * (1.0 - exp(-($time - $start - $delay) / $tau))}}
}
set rising [settling $times 100e-9 12e-9 40e-9]
set flat [lmap time $times {expr {0.3}}]

puts "measurements"
check "window mean" {model::window_mean {0 1 2 3} {1 2 4 8} 1 2} 3.0
check_error "window with no sample" {model::window_mean {0 1 2 3} {1 2 4 8} 5 6} "no samples*"

# Window fit: an exponential of amplitude 1.02 over the first 200 ns that
# then settles at 1.0, so the settled level is not the amplitude
proc windowed {times start delay tau amplitude {size 1.0}} {
    lmap time $times {
        set t [expr {$time - $start}]
        expr {$t < $delay ? 0.0 : $t > 200e-9 ? $size : $size * $amplitude * (1.0 - exp(-($t - $delay) / $tau))}
    }
}
set instants {25e-9 50e-9 75e-9 100e-9}
set fit [model::window_fit $times [windowed $times 100e-9 10e-9 43e-9 1.02] 60e-9 100e-9 1000e-9 $instants]
check "window amplitude" {lindex $fit 0} 1.02 1e-6
check "window delay" {lindex $fit 1} 10e-9 1e-12
check "window tau0" {lindex $fit 2} 43e-9 1e-12
set fit [model::window_fit $times [windowed $times 100e-9 10e-9 43e-9 1.02 -0.3] 60e-9 100e-9 1000e-9 $instants]
check "window delay of a falling step" {lindex $fit 1} 10e-9 1e-12
check "window tau0 of a falling step" {lindex $fit 2} 43e-9 1e-12
set fit [model::window_fit $times [windowed $times 100e-9 3e-9 20e-9 1.0] 60e-9 100e-9 1000e-9 $instants]
check "window amplitude of a quick step" {lindex $fit 0} 1.0 1e-6
check "window tau0 of a quick step" {lindex $fit 2} 20e-9 1e-12
set fit [model::window_fit $times $rising 60e-9 100e-9 1000e-9 {26e-9 51e-9 76e-9 101e-9}]
check "window delay at later instants" {lindex $fit 1} 12e-9 1e-12
check_error "window fit with no step" {model::window_fit $times $flat 60e-9 100e-9 1000e-9 $instants} "no step*"
check_error "window fit on two instants" {model::window_fit $times $rising 60e-9 100e-9 1000e-9 {25e-9 50e-9}} "*three or more*"
check_error "window instant past the run" {model::window_fit $times $rising 60e-9 100e-9 1000e-9 {25e-9 50e-9 950e-9}} "*outside the step"

check "line through the origin" {model::fit_line {0.1 0.2 0.4} {-0.3 -0.6 -1.2}} -3.0
check_error "line on zero only" {model::fit_line {0 0} {1 2}} "*points off zero*"

# sampling gate 0.3 ns behind integrate, edges of 0.2 ns, 200 ns period
proc gate_wave {times lag} {
    lmap time $times {
        set phase [expr {fmod($time - $lag, 200e-9)}]
        expr {$phase < 100e-9 ? 1.8 : $phase < 100.2e-9 ? 1.8 * (1.0 - ($phase - 100e-9) / 0.2e-9) : 0.0}
    }
}
set fine {}
for {set step 0} {$step < 8000} {incr step} {
    lappend fine [expr {$step * 0.05e-9}]
}
set integrate_wave [gate_wave $fine 0.0]
check "sampling delay" {model::sample_delay $fine $integrate_wave [gate_wave $fine 0.3e-9] 0.9} 0.3e-9 1e-13
check_error "gate that falls before integrate" {model::sample_delay $fine $integrate_wave [gate_wave $fine -0.3e-9] 0.9} "*does not fall within*"
check_error "gate that never falls" {model::sample_delay $fine $integrate_wave [lrepeat 8000 1.8] 0.9} "*does not fall within*"
check_error "integrate that never falls" {model::sample_delay $fine [lrepeat 8000 1.8] $integrate_wave 0.9} "integrate never falls"

# sixteen levels of gain 0.9 with a bow of 40 uV at mid scale
proc level_rows {gain bow {order {}}} {
    set rows {}
    for {set level 0} {$level < 16} {incr level} {
        set video [expr {0.4 * $level / 15.0}]
        set shape [expr {$level * (15 - $level) / 56.25}]
        lappend rows [dict create video $video sample [expr {0.3 + $gain * $video + $bow * $shape}]]
    }
    if {$order eq "reversed"} {
        set rows [lreverse $rows]
    }
    return $rows
}
set table [model::inl_table [level_rows 0.9 40e-6] 0.4 16]
check "deviation at mid scale" {lindex $table 7} [expr {40e-6 * 7 * 8 / 56.25 / 0.36}] 1e-12
check "deviation at the end levels" {expr {abs([lindex $table 0]) + abs([lindex $table 15])}} 0.0 1e-15
check "deviation of levels given in reverse" {lindex [model::inl_table [level_rows 0.9 40e-6 reversed] 0.4 16] 7} [lindex $table 7] 1e-15
check "deviation of a falling transfer" {lindex [model::inl_table [level_rows -0.9 40e-6] 0.4 16] 7} [expr {-40e-6 * 7 * 8 / 56.25 / 0.36}] 1e-12
check_error "fifteen levels" {model::inl_table [lrange [level_rows 0.9 0] 1 end] 0.4 16} "15 levels, not 16"
check_error "a level off the grid" {model::inl_table [lreplace [level_rows 0.9 0] 3 3 {video 0.081 sample 0.37}] 0.4 16} "level 3 is*"
check_error "levels with no span" {model::inl_table [lmap row [level_rows 0.9 0] {dict set row sample 0.5}] 0.4 16} "*no output span"
set errors [model::level_errors [level_rows 0.9 40e-6] [level_rows 0.9 0] 0.4 16 0.4]
check "level difference at mid scale" {lindex $errors 7} [expr {100.0 * 40e-6 * 7 * 8 / 56.25 / 0.4}] 1e-9
check "level difference, model and transistors swapped" {lindex [model::level_errors [level_rows 0.9 0] [level_rows 0.9 40e-6] 0.4 16 0.4] 7} [expr {-100.0 * 40e-6 * 7 * 8 / 56.25 / 0.4}] 1e-9
check "level difference with unequal gains" {lindex [model::level_errors [level_rows 0.92 40e-6] [level_rows 0.9 40e-6] 0.4 16 0.4] 7} 0.0 1e-12
check "worst of a list" {model::worst {0.01 -0.03 0.02}} -0.03
check "worst of the list reversed" {model::worst {0.02 -0.03 0.01}} -0.03
check "worst, largest last" {model::worst {0.01 0.02 0.04}} 0.04
check_error "worst of nothing" {model::worst {}} "no values*"

check "rms of a known list" {model::rms {1 3 1 3}} [expr {sqrt(4.0 / 3.0)}]
check "rms of a shifted list" {model::rms {11 13 11 13}} [expr {sqrt(4.0 / 3.0)}]
check_error "rms of one value" {model::rms {1}} "*two or more*"
check "white noise shape at lambda 1" {model::white_shape 1.0} 1.47104 1e-5
check "white noise shape at lambda 3" {model::white_shape 3.0} 1.82054 1e-5
check "1/f noise shape at lambda 0.1" {model::flicker_shape 0.1} 2.47452 1e-5

# trim table of three codes with 2 % steps at one corner
set table [model::trim_table {{7 1.02 8 1.0 9 0.98}}]
check "code 7 up to" {lindex $table 0 2} [expr {2.0 / 2.02}]
check "code 8 from" {lindex $table 1 1} [expr {2.0 / 2.02}]
check "code 8 up to" {lindex $table 1 2} [expr {2.0 / 1.98}]
check "residual of code 8" {lindex $table 1 3} [expr {100.0 * (2.0 / 1.98 - 1.0)}]
check "residual of code 9" {lindex $table 2 3} [expr {100.0 * (1.0 - 0.98 * 2.0 / 1.98)}]
check_error "trim table with the gain rising" {model::trim_table {{7 0.98 8 1.0 9 1.02}}} "*does not fall*"
check_error "trim table without code 8" {model::trim_table {{7 1.02 9 0.98}}} "*code 8*"

# two corners: 2 % steps at a code-8 gain of 1.0, 4 % at 1.2, in both orders
set slow {7 1.02 8 1.0 9 0.98}
set fast {7 1.248 8 1.2 9 1.152}
check "ratio between the corners" {model::ratio_at [list $slow $fast] 9 1.1} 0.97
check "ratio beyond the fast corner" {model::ratio_at [list $slow $fast] 9 1.3} 0.96
check "ratio with the corners swapped" {model::ratio_at [list $fast $slow] 9 1.1} 0.97
check "ratio below the slow corner" {model::ratio_at [list $fast $slow] 7 0.9} 1.02
# between 8 and 9 the edge solves g (1 + 0.98 - 0.1 (g - 1)) = 2
set edge [expr {(2.08 - sqrt(2.08 ** 2 - 0.8)) / 0.2}]
check "edge of code 8 and 9 over two corners" {lindex [model::trim_table [list $slow $fast]] 1 2} $edge 1e-9
check "edge with the corners swapped" {lindex [model::trim_table [list $fast $slow]] 1 2} $edge 1e-9

check "gain read from a file" {dict get [model::read_gains [file join $cases gains_tt.txt]] 9} 1.11
check_error "gain file with a garbled line" {model::read_gains [file join $cases gains_garbled.txt]} "garbled*"
check_error "gain file short of codes" {model::read_gains [file join $cases gains_short.txt]} "*2 codes, not 16"
check_error "no gain file" {model::read_gains [file join $cases none.txt]} "*no such file*"

# noise terms from listings of known devices: 30 uV ahead of the filter
# and 40 uV from its string at Y
proc listing {args} {
    set result [dict create onoise_total 0.0]
    set total 0.0
    foreach {name rms} $args {
        dict set result onoise_total.$name $rms
        set total [expr {$total + $rms ** 2}]
    }
    dict set result onoise_total [expr {sqrt($total)}]
    return $result
}
set quiet [listing m.xloops.xsh.xm1 1e-6]
set networks [dict create restore [dict create pre $quiet] clamp [dict create cc $quiet co $quiet] \
    integrate [dict create y [listing m.xloops.xpre.xm1 3e-5 r.xloops.xcore.x1.rbody 4e-5] cs $quiet] \
    hold [dict create out $quiet] track_low [dict create cs_low $quiet] hold_low [dict create out_low $quiet] settled 0.1 \
    sampler {.xloops.xsh.}]
set weight [expr {sqrt(1.0 - exp(-2.0))}]
set terms [model::noise_parameters $networks {0.5 1.0} 40.0 1.0]
check "integrate term ahead of the filter" {dict get $terms noise_integrate} [expr {3e-5 * $weight}] 1e-12
check "filter term" {dict get $terms noise_filter} [expr {4e-5 * $weight}] 1e-12
check "tau0 of the noise terms" {dict get $terms noise_tau0_ns} 40.0
check "lambda of the noise terms" {dict get $terms noise_lambda} 1.0
set swapped $networks
dict set swapped integrate y [listing m.xloops.xpre.xm1 4e-5 r.xloops.xcore.x1.rbody 3e-5]
check "filter term with the devices swapped" {dict get [model::noise_parameters $swapped {0.5 1.0} 40.0 1.0] noise_filter} [expr {3e-5 * $weight}] 1e-12
check_error "listings without the hold network" {model::noise_parameters [dict remove $networks hold] {0.5 1.0} 40.0 1.0} "no hold network*"

# sample term's blocks found in a schematic and in an extraction
set extracted [file join $cases extracted_core.spice]
set buffer_devices {.xloops.xcore.x0. .xloops.xcore.x2. .xloops.xcore.x4.}
check_equal "buffer devices by their nets in an extraction" {noise::block_paths $extracted cds_core buf .xloops.xcore.} $buffer_devices
check_equal "buffer instance in a schematic" {noise::block_paths [file join $cases schematic_core.spice] cds_core buf .xloops.xcore.} {.xloops.xcore.xbuf.}
check_equal "a whole cell" {noise::block_paths $extracted sample_hold {} .xloops.xsh.} {.xloops.xsh.}
check_equal "both blocks of the sample term" {noise::sampler_paths $extracted} [list $buffer_devices .xloops.xsh.]
check_error "a cell that is not in the netlist" {noise::block_paths $extracted preamp buf .xloops.xpre.} "no subcircuit preamp*"
check_error "no netlist" {noise::block_paths [file join $cases none.spice] cds_core buf .xloops.xcore.} "no netlist*"

# an extraction that lost the buffer's devices fails
set handle [open $extracted r]
set text [read $handle]
close $handle
set stripped [file join $scratch core_without_buffer.spice]
set handle [open $stripped w]
puts $handle [join [lsearch -all -inline -not [split $text \n] *xbuf_*] \n]
close $handle
check_error "an extraction without the buffer's devices" {noise::sampler_paths $stripped} "no device of block buf*"

# the buffer's devices across Cs join the S/H's in the sample term
set sampled $networks
dict set sampled sampler [list $buffer_devices .xloops.xsh.]
dict set sampled integrate cs [listing m.xloops.xsh.xm1 4e-5 m.xloops.xcore.x2.msky130_fd_pr__nfet_01v8 3e-5 m.xloops.xpre.xm1 7e-5]
check "sample term from the buffer and the S/H" {dict get [model::noise_parameters $sampled {0.5 1.0} 40.0 1.0] noise_sample} 5e-5 1e-12
dict set sampled integrate cs [listing m.xloops.xsh.xm1 4e-5 m.xloops.xpre.xm1 7e-5]
check_error "a listing across Cs without the buffer's devices" {model::noise_parameters $sampled {0.5 1.0} 40.0 1.0} "no device of .xloops.xcore.x0. in the listing across Cs"
check_error "listings without the sample term's blocks" {model::noise_parameters [dict remove $networks sampler] {0.5 1.0} 40.0 1.0} "no sampler network*"

# terms weighted at the run's own lambda, and the estimate's lambda kept
set terms [model::noise_parameters $networks {0.5 1.0} 40.0 0.5]
check "integrate term at lambda 0.5" {dict get $terms noise_integrate} [expr {3e-5 * sqrt(1.0 - exp(-1.0))}] 1e-12
check "Co reset term at lambda 0.5" {dict get $terms noise_co_reset} [expr {1e-6 * (exp(-0.5) + (1.0 - exp(-0.5)) / 11.0)}] 1e-12
check "lambda of the terms at 0.5" {dict get $terms noise_lambda} 0.5
check "estimate's lambda left at 1" {set noise::lambda} 1.0
check_error "no lambda for the noise terms" {model::noise_parameters $networks {0.5 1.0} 40.0 {}} "lambda of the noise terms*"
check_error "lambda of zero" {model::noise_parameters $networks {0.5 1.0} 40.0 0} "lambda of the noise terms*"
check_error "estimate fails at lambda 0.5" {model::noise_parameters [dict remove $networks hold] {0.5 1.0} 40.0 0.5} "no hold network*"
check "estimate's lambda left at 1 after a failure" {set noise::lambda} 1.0

set good "pixel 0 video 0.1 sample 1.02 reference 0.9 lambda 1.1 noise 1e-4\npixel 1 video 0.4 sample 1.38 reference 0.9 lambda 1.1 noise 1e-4\npixels = 2"
check "samples read" {dict get [lindex [model::read_samples $good] 1] sample} 1.38
check "noise read" {dict get [lindex [model::read_samples $good] 1] noise} 1e-4
check_error "garbled sample" {model::read_samples [string map {1.38 1.3x8} $good]} "garbled*"
check_error "sample line short of a field" {model::read_samples [string map {{ noise 1e-4} {}} $good]} "garbled*"
check_error "no pixel count" {model::read_samples [string map {{pixels = 2} {}} $good]} "*no pixel count"
check_error "count unlike the samples" {model::read_samples [string map {{pixels = 2} {pixels = 3}} $good]} "*2 samples for 3*"

puts "background runs"
proc decks::folder {} {
    return $::scratch
}
set model::simulator [file join $cases model_slow_simulator.sh]
set deck [file join $scratch slow.sp]
close [open $deck w]
set run [model::start_deck $deck]
set process [lindex $run 2]
check_equal "background run is alive" {expr {![catch {exec kill -0 $process}]}} 1
check_error "failed block run passes its error on" {model::guarded [list $run] {error "step run failed"}} "step run failed"
check_equal "background run stopped by its id" {expr {![catch {exec kill -0 $process}]}} 0
set run [model::start_deck $deck]
check_equal "guarded script gives its result" {model::guarded [list $run] {expr {6 * 7}}} 42
check_equal "background run left running" {expr {![catch {exec kill -0 [lindex $run 2]}]}} 1
model::stop_deck $run

# fail the step run of the model bench while its channel run is going
set header [file join $scratch header.spice]
close [open $header w]
set env(SIGNOFF_HEADER) $header
set env(SIGNOFF_NETLIST) $header
rename model::start_deck model::start_deck_alone
proc model::start_deck {path} {
    set ::started [model::start_deck_alone $path]
    return $::started
}
rename model::step_run model::step_run_alone
proc model::step_run {code} {
    error "model_step_$code.sp: timestep too small"
}
check_error "model bench passes the step run's error on" {model::parameters 8 [model::levels_pattern 11]} "*timestep too small"
check_equal "channel run of the model bench started" {llength $::started} 3
check_equal "channel run of the model bench stopped" {expr {![catch {exec kill -0 [lindex $::started 2]}]}} 0
rename model::step_run {}
rename model::step_run_alone model::step_run
rename model::start_deck {}
rename model::start_deck_alone model::start_deck
unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
set model::simulator {ngspice -b}

# Compile the model testbench once
set image [file join $scratch model_tb.vvp]
exec iverilog -g2012 -Wall -o $image -s model_tb [file join $root benches rtl model_tb.sv] \
    [file join $root model alfis_model.sv] [file join $root rtl phase_gen.sv] 2>@1

# run the model on a parameter and a pixel file
proc run {parameters pixels t0_code {options {}} {trim_code 8}} {
    global image
    set output [exec vvp -n $image +model_parameters=$parameters +pixels=$pixels \
        +t0_code=$t0_code +trim_code=$trim_code {*}$options 2>@1]
    if {[regexp -line {FATAL.*|ERROR.*} $output line]} {
        error $line
    }
    return [model::read_samples $output]
}

# a copy of the ideal parameter file with lines changed
proc variant {name map} {
    global cases scratch
    set handle [open [file join $cases model_ideal.txt]]
    set text [string map $map [read $handle]]
    close $handle
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Closed form of the ideal channel: vref 0.9, Cin/Cf 2, share 0.9, td 5.5 ns
# from the start of a 1 ns edge, tau0 40 ns. The testbench ramps the
# source in ten steps of a tenth, each in the middle of its 0.1 ns, and the
# model delays every step by td less half the edge.
proc ideal_sample {video t0_ns {tau 40.0} {window 1.0}} {
    set left 0.0
    for {set step 1} {$step <= 10} {incr step} {
        set left [expr {$left + 0.1 * exp(-($t0_ns - 5.0 - 0.1 * $step + 0.05) / $tau)}]
    }
    return [expr {0.9 + 2.0 * 0.9 * $window * (1.0 - $left) * $video}]
}

puts "model"
set parameters [file join $cases model_ideal.txt]
set pixels [file join $cases model_pixels.txt]
set rows [run $parameters $pixels 2]
check_equal "samples of every pixel" {llength $rows} 3
foreach row $rows {
    set video [dict get $row video]
    check "sample of $video V at t0 2 clocks" {dict get $row sample} [ideal_sample $video 50.0]
}
check "lambda at t0 2 clocks" {dict get [lindex $rows 0] lambda} [expr {44.5 / 40.0}]
set rows [run $parameters $pixels 4]
check "sample of 0.35 V at t0 4 clocks" {dict get [lindex $rows 1] sample} [ideal_sample 0.35 100.0]
check "lambda at t0 4 clocks" {dict get [lindex $rows 1] lambda} [expr {94.5 / 40.0}]
set rows [run $parameters $pixels 1]
check "sample of 0.35 V at t0 1 clock" {dict get [lindex $rows 1] sample} [ideal_sample 0.35 25.0]
set rows [run [variant window.txt {{window_gain_8 1} {window_gain_8 1.02}}] $pixels 1]
check "window gain at t0 1 clock" {dict get [lindex $rows 1] sample} [ideal_sample 0.35 25.0 40.0 1.02]
set rows [run [variant edge.txt {{edge_ns 1} {edge_ns 0}}] $pixels 2]
check "td with no edge" {dict get [lindex $rows 1] sample} [ideal_sample 0.35 49.5]

check_error "no parameter file" {run [file join $scratch none.txt] $pixels 2} "*cannot read*"
check_error "missing key" {run [variant no_share.txt {{share 0.9} {}}] $pixels 2} "*has no share*"
check_error "unknown key" {run [variant unknown.txt {{share 0.9} {shares 0.9}}] $pixels 2} "*unknown key shares*"
check_error "garbled value" {run [variant garbled.txt {{share 0.9} {share 0.9x}}] $pixels 2} "*not a number*"
check_error "no tau0 of the trim code" {run [variant other_code.txt {_ns_8 _ns_3 _gain_8 _gain_3}] $pixels 2} "*no tau0_ns_8*"
check_error "code with no td" {run [variant no_td.txt {{td_ns_8 5.5} {}}] $pixels 2} "*only some of tau0_ns_8, td_ns_8*"
check_error "code with no window gain" {run [variant no_window.txt {{window_gain_8 1} {}}] $pixels 2} "*only some of tau0_ns_8*"

# a second code with its own tau0, td and window gain
set second [variant second_code.txt {{window_gain_8 1} "window_gain_8 1\ntau0_ns_3 30\ntd_ns_3 7.5\nwindow_gain_3 1.01"}]
check "sample at the second code" {dict get [lindex [run $second $pixels 2 {} 3] 1] sample} [ideal_sample 0.35 48.0 30.0 1.01]
check "lambda at the second code" {dict get [lindex [run $second $pixels 2 {} 3] 1] lambda} [expr {42.5 / 30.0}]
check "sample at the first code beside it" {dict get [lindex [run $second $pixels 2 {} 8] 1] sample} [ideal_sample 0.35 50.0]
check_error "missing level" {run [variant no_level.txt {{inl_12 0} {}}] $pixels 2} "*has no inl_12*"
check_error "level given twice" {run [variant twice.txt {{inl_12 0} {inl_3 0}}] $pixels 2} "*inl_3 given twice*"
check_error "td inside the edge" {run [variant short_td.txt {{td_ns_8 5.5} {td_ns_8 0.4}}] $pixels 2} "*shorter than half*"
check_error "no pixel file" {run $parameters [file join $scratch none.txt] 2} "*cannot read pixel file*"

# the channel's bow from a table of 16 levels, and between them
set levels [file join $scratch levels.txt]
set handle [open $levels w]
puts $handle "0 0"
for {set level 0} {$level < 16} {incr level} {
    puts $handle "0.001 [expr {0.4 * $level / 15.0}]"
}
puts $handle "0.002 [expr {0.4 * 2.5 / 15.0}]"
close $handle
set bowed {}
for {set level 0} {$level < 16} {incr level} {
    lappend bowed "inl_$level 0" "inl_$level [expr {0.0005 * $level * (15 - $level) / 56.25}]"
}
set rows [lrange [run [variant bowed.txt $bowed] $levels 2] 1 end]
set table [model::inl_table [lrange $rows 0 15] 0.4 16]
# The ten tenths of the edge meet the bow at ten levels and decay for
# different times, which moves the bow by a few parts in a thousand.
check "bow at level 7" {lindex $table 7} [expr {0.0005 * 7 * 8 / 56.25}] 3e-6
check "bow at level 2" {lindex $table 2} [expr {0.0005 * 2 * 13 / 56.25}] 3e-6
set line [expr {0.5 * ([dict get [lindex $rows 2] sample] + [dict get [lindex $rows 3] sample])}]
check "bow between levels 2 and 3" {expr {[dict get [lindex $rows 16] sample] - $line}} 0.0 2e-8
set negated {}
for {set level 0} {$level < 16} {incr level} {
    lappend negated "inl_$level 0" "inl_$level [expr {-0.0005 * $level * (15 - $level) / 56.25}]"
}
set rows [lrange [run [variant negated.txt $negated] $levels 2] 1 16]
check "bow of the opposite sign" {lindex [model::inl_table $rows 0.4 16] 7} [expr {-0.0005 * 7 * 8 / 56.25}] 3e-6

# Noise of one term at a time: 1 mV at lambda 1 and tau0 40 ns, over 1500
# dark pixels
set dark [file join $scratch dark_pixels.txt]
set handle [open $dark w]
for {set pixel 0} {$pixel < 1500} {incr pixel} {
    puts $handle "0 0"
}
close $handle
proc noise_rows {term t0_code {options {+model_noise=1 +model_seed=5}} {map {}}} {
    global dark
    set parameters [variant noise_$term.txt [concat [list "noise_$term 0" "noise_$term 0.001"] $map]]
    return [lrange [run $parameters $dark $t0_code $options] 2 end]
}
proc noise_rms {term t0_code {options {+model_noise=1 +model_seed=5}}} {
    model::rms [lmap row [noise_rows $term $t0_code $options] {dict get $row sample}]
}
set lambda [expr {94.5 / 40.0}]
check "integrate noise at t0 4 clocks" {noise_rms integrate 4} [expr {1e-3 * sqrt((1 - exp(-2 * $lambda)) / (1 - exp(-2)))}] 0.06e-3
check "clamp noise at t0 4 clocks" {noise_rms clamp 4} [expr {1e-3 * (1 - exp(-$lambda)) / (1 - exp(-1))}] 0.08e-3
check "Co reset noise at t0 4 clocks" {noise_rms co_reset 4} [expr {1e-3 * (exp(-$lambda) + 0.1 * (1 - exp(-$lambda))) / (exp(-1) + 0.1 * (1 - exp(-1)))}] 0.025e-3
check "hold noise at t0 4 clocks" {noise_rms hold 4} 1e-3 0.06e-3
check "noise off" {noise_rms hold 4 {}} 0.0 1e-12

# the rms that the model prints, against each term's law
check "integrate rms at t0 4 clocks" {dict get [lindex [noise_rows integrate 4 {}] 0] noise} [expr {1e-3 * sqrt((1 - exp(-2 * $lambda)) / (1 - exp(-2)))}] 1e-9
set short [expr {94.5 / 20.0}]
check "integrate rms at half the tau0" {dict get [lindex [noise_rows integrate 4 {} {{tau0_ns_8 40} {tau0_ns_8 20}}] 0] noise} \
    [expr {1e-3 * sqrt((1 - exp(-2 * $short)) / 20.0 / ((1 - exp(-2)) / 40.0))}] 1e-9
check "hold rms at half the tau0" {dict get [lindex [noise_rows hold 4 {} {{tau0_ns_8 40} {tau0_ns_8 20}}] 0] noise} 1e-3 1e-9
check "Co reset rms at t0 1 clock" {dict get [lindex [noise_rows co_reset 1 {}] 0] noise} \
    [expr {1e-3 * (exp(-19.5 / 40) + 0.1 * (1 - exp(-19.5 / 40))) / (exp(-1) + 0.1 * (1 - exp(-1)))}] 1e-9
check "filter rms at half the tau0" {dict get [lindex [noise_rows filter 4 {} {{tau0_ns_8 40} {tau0_ns_8 20}}] 0] noise} \
    [expr {1e-3 * sqrt((1 - exp(-2 * $short)) / (1 - exp(-2)))}] 1e-9
check_error "noise tau0 of zero" {noise_rows integrate 4 {} {{noise_tau0_ns 40} {noise_tau0_ns 0}}} "*noise_tau0_ns 0 is not positive*"

puts "model: $passed passed, $failed failed"
exit [expr {$failed > 0}]
