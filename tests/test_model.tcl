#!/usr/bin/env tclsh
# Channel model tests

set root [file dirname [file dirname [file normalize [info script]]]]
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
set falling [settling $times 100e-9 12e-9 40e-9 -0.3]
set quick [settling $times 100e-9 3e-9 20e-9]
set flat [lmap time $times {expr {0.3}}]

puts "measurements"
set fit [model::exponential_fit $times $rising 60e-9 100e-9 1000e-9 0.2 0.92]
check "delay of a settling step" {lindex $fit 0} 12e-9 0.1e-9
check "tau0 of a settling step" {lindex $fit 1} 40e-9 0.1e-9
set fit [model::exponential_fit $times $falling 60e-9 100e-9 1000e-9 0.2 0.92]
check "delay of a falling step" {lindex $fit 0} 12e-9 0.1e-9
check "tau0 of a falling step" {lindex $fit 1} 40e-9 0.1e-9
set fit [model::exponential_fit $times $quick 60e-9 100e-9 1000e-9 0.2 0.92]
check "delay of a quick step" {lindex $fit 0} 3e-9 0.1e-9
check "tau0 of a quick step" {lindex $fit 1} 20e-9 0.1e-9
check_error "fit with no step" {model::exponential_fit $times $flat 60e-9 100e-9 1000e-9 0.2 0.92} "no step*"
check_error "fit with too few points" {model::exponential_fit $times $rising 60e-9 100e-9 1000e-9 0.2 0.2001} "only * points*"
check "window mean" {model::window_mean {0 1 2 3} {1 2 4 8} 1 2} 3.0
check_error "window with no sample" {model::window_mean {0 1 2 3} {1 2 4 8} 5 6} "no samples*"

set xs {-0.2 0.1 0.2 0.3 0.4}
set ys [lmap x $xs {expr {2.0 * $x + 0.3 * $x ** 2 - 0.1 * $x ** 3}}]
set fit [model::fit_cubic $xs $ys]
check "cubic, linear term" {lindex $fit 0} 2.0 1e-9
check "cubic, square term" {lindex $fit 1} 0.3 1e-9
check "cubic, cube term" {lindex $fit 2} -0.1 1e-9
check_error "cubic on two points" {model::fit_cubic {0 0.1 0.2} {0 1 2}} "*three or more*"
check "line through the origin" {model::fit_line {0.1 0.2 0.4} {-0.3 -0.6 -1.2}} -3.0
check_error "line on zero only" {model::fit_line {0 0} {1 2}} "*points off zero*"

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

set good "pixel 0 video 0.1 sample 1.02 reference 0.9 lambda 1.1\npixel 1 video 0.4 sample 1.38 reference 0.9 lambda 1.1\npixels = 2"
check "samples read" {dict get [lindex [model::read_samples $good] 1] sample} 1.38
check_error "garbled sample" {model::read_samples [string map {1.38 1.3x8} $good]} "garbled*"
check_error "sample line short of a field" {model::read_samples [string map {{ lambda 1.1} {}} $good]} "garbled*"
check_error "no pixel count" {model::read_samples [string map {{pixels = 2} {}} $good]} "*no pixel count"
check_error "count unlike the samples" {model::read_samples [string map {{pixels = 2} {pixels = 3}} $good]} "*2 samples for 3*"

# Compile the model testbench once
set image [file join $scratch model_tb.vvp]
exec iverilog -g2012 -Wall -o $image -s model_tb [file join $root benches rtl model_tb.sv] \
    [file join $root model alfis_model.sv] [file join $root rtl phase_gen.sv] 2>@1

# run the model on a parameter and a pixel file
proc run {parameters pixels t0_code {options {}}} {
    global image
    set output [exec vvp -n $image +model_parameters=$parameters +pixels=$pixels \
        +t0_code=$t0_code +trim_code=8 {*}$options 2>@1]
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

# Closed form of the ideal channel: vref 0.9, Cin/Cf 2, share 0.9, td 5 ns,
# tau0 40 ns. The testbench ramps the source over 1 ns in ten steps of
# 0.1 ns, so the step arrives as ten tenths.
proc ideal_sample {video t0_ns} {
    set left 0.0
    for {set step 1} {$step <= 10} {incr step} {
        set left [expr {$left + 0.1 * exp(-($t0_ns - 5.0 - 0.1 * $step) / 40.0)}]
    }
    return [expr {0.9 + 2.0 * 0.9 * (1.0 - $left) * $video}]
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
check "lambda at t0 2 clocks" {dict get [lindex $rows 0] lambda} 1.125
set rows [run $parameters $pixels 4]
check "sample of 0.35 V at t0 4 clocks" {dict get [lindex $rows 1] sample} [ideal_sample 0.35 100.0]
check "lambda at t0 4 clocks" {dict get [lindex $rows 1] lambda} 2.375

check_error "no parameter file" {run [file join $scratch none.txt] $pixels 2} "*cannot read*"
check_error "missing key" {run [variant no_share.txt {{share 0.9} {}}] $pixels 2} "*has no share*"
check_error "unknown key" {run [variant unknown.txt {{share 0.9} {shares 0.9}}] $pixels 2} "*unknown key shares*"
check_error "garbled value" {run [variant garbled.txt {{share 0.9} {share 0.9x}}] $pixels 2} "*not a number*"
check_error "no tau0 of the trim code" {run [variant other_code.txt {tau0_ns_8 tau0_ns_3}] $pixels 2} "*no tau0_ns_8*"
check_error "no pixel file" {run $parameters [file join $scratch none.txt] 2} "*cannot read pixel file*"

# Noise of one term at a time: 1 mV at lambda 1, over 1500 dark pixels
set dark [file join $scratch dark_pixels.txt]
set handle [open $dark w]
for {set pixel 0} {$pixel < 1500} {incr pixel} {
    puts $handle "0 0"
}
close $handle
proc noise_rms {term t0_code {options {+model_noise=1 +model_seed=5}}} {
    global dark
    set parameters [variant noise_$term.txt [list "noise_$term 0" "noise_$term 0.001"]]
    set samples [lmap row [lrange [run $parameters $dark $t0_code $options] 2 end] {dict get $row sample}]
    set mean [expr {[tcl::mathop::+ {*}$samples] / [llength $samples]}]
    set sum 0.0
    foreach sample $samples {
        set sum [expr {$sum + ($sample - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $samples] - 1))}]
}
set lambda 2.375
check "integrate noise at t0 4 clocks" {noise_rms integrate 4} [expr {1e-3 * sqrt((1 - exp(-2 * $lambda)) / (1 - exp(-2)))}] 0.06e-3
check "clamp noise at t0 4 clocks" {noise_rms clamp 4} [expr {1e-3 * (1 - exp(-$lambda)) / (1 - exp(-1))}] 0.08e-3
check "Co reset noise at t0 4 clocks" {noise_rms co_reset 4} [expr {1e-3 * (exp(-$lambda) + 0.1 * (1 - exp(-$lambda))) / (exp(-1) + 0.1 * (1 - exp(-1)))}] 0.025e-3
check "hold noise at t0 4 clocks" {noise_rms hold 4} 1e-3 0.06e-3
check "noise off" {noise_rms hold 4 {}} 0.0 1e-12

puts "model: $passed passed, $failed failed"
exit [expr {$failed > 0}]
