#!/usr/bin/env tclsh
# Bench figure tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib figures.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests]
file mkdir $scratch
source [file join $root tests lib checks.tcl]

# Write a dump like the pixel decks do: 200 ns pixels, transfer high from
# 150 to 162.5 ns, strobe high from 125 to 137.5 ns. The output holds
# base + gain x video of the previous pixel (+ shift) from 12.5 ns until
# 5 ns after the strobe rises, and shows 0.9 V otherwise, so a read on the
# wrong strobe edge is caught.
proc synth_waves {name videos resets gain {shifts {}} {base 0.305}} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts $handle " time out strobe transfer video reset reference current supply"
    set count [llength $videos]
    for {set step 0} {$step <= 200 * $count} {incr step} {
        set t [expr {$step * 1e-9}]
        set pixel [expr {$step / 200}]
        set phase [expr {$step % 200}]
        set video [lindex $videos [expr {$phase >= 18 ? $pixel : $pixel - 1}]]
        set reset [lindex $resets [expr {$phase >= 18 ? $pixel : $pixel - 1}]]
        if {$video eq {}} { set video 0.0 }
        if {$reset eq {}} { set reset 0.0 }
        set strobe [expr {$phase >= 125 && $phase < 138 ? 1.8 : 0.0}]
        set transfer [expr {$phase >= 150 && $phase < 163 ? 1.8 : 0.0}]
        set out 0.9
        if {$pixel >= 1 && $phase >= 13 && $phase <= 130} {
            set held [lindex $videos [expr {$pixel - 1}]]
            set shift [lindex $shifts [expr {$pixel - 1}]]
            if {$shift eq {}} { set shift 0.0 }
            set out [expr {$base + $gain * $held + $shift}]
        }
        set current [expr {$phase < 100 ? -1e-3 : -2e-3}]
        puts $handle [format " %.9e %.9e %.3f %.3f %.6f %.6f 0.3 %.6e 1.8" $t $out $strobe $transfer $video $reset $current]
    }
    close $handle
    return $path
}

set vectors {out strobe transfer video reset reference}
proc pixels_of {path} {
    global vectors
    return [figures::pixels [figures::read_waves $path $vectors]]
}

# sampling at the strobe's rising edge
set unity [synth_waves unity.txt {0 0 0.4 0 0.2 0.4 0.1} {0 0 0 0 0 0 0} 1.0]
check "gain is 1 at unity" {figures::gain [pixels_of $unity] 1} 1.0
check "offset is +5 mV" {figures::offset_mv [pixels_of $unity] 1} 5.0
set half [synth_waves half.txt {0 0 0.4 0 0.2 0.4 0.1} {0 0 0 0 0 0 0} 0.5 {} 0.298]
check "gain is 0.5 at half" {figures::gain [pixels_of $half] 1} 0.5
check "offset is -2 mV" {figures::offset_mv [pixels_of $half] 1} -2.0
check "one row per complete pixel" {llength [pixels_of $unity]} 6
check "video level of pixel 2" {dict get [lindex [pixels_of $unity] 2] video} 0.4
check "sample of pixel 2 read in pixel 3" {dict get [lindex [pixels_of $unity] 2] sample} 0.705
check "falling strobe edge reads the tracking level" {
    set waves [figures::read_waves $unity $vectors]
    set falls [figures::crossings [dict get $waves time] [dict get $waves strobe] 0.9 fall]
    figures::value_at [dict get $waves time] [dict get $waves out] [lindex $falls 2]
} 0.9

# crosstalk, both signs
set up [synth_waves up.txt {0 0 0.4 0 0} {0 0 0 0 0} 1.0 {0 0 0 0.0004 0}]
check "crosstalk +0.1 %" {figures::crosstalk_pct [pixels_of $up] 1} 0.1
set down [synth_waves down.txt {0 0 0.4 0 0} {0 0 0 0 0} 1.0 {0 0 0 -0.001 0}]
check "crosstalk -0.25 %" {figures::crosstalk_pct [pixels_of $down] 1} -0.25
set last [synth_waves last.txt {0 0 0 0.4} {0 0 0 0} 1.0]
check_error "crosstalk needs a dark pixel after" {figures::crosstalk_pct [pixels_of $last] 1} "*dark*"

# reset-step rejection, one figure per step, in order
set steps [synth_waves steps.txt {0 0 0 0 0 0} {0 0 0.01 0.01 0 0} 1.0 {0 0 0.0001 0.0001 -0.0009 -0.0009}]
check "rejection of the +10 mV step" {lindex [figures::rejection_db [pixels_of $steps] 1] 0} 40.0
check "rejection of the -10 mV step" {lindex [figures::rejection_db [pixels_of $steps] 1] 1} 20.0
check "two steps found" {llength [figures::rejection_db [pixels_of $steps] 1]} 2
check_error "no reset step" {figures::rejection_db [pixels_of $unity] 1} "no reset step*"

# supply rejection from the dark samples' spread, highest first and lowest first
set ripple_a [synth_waves ripple_a.txt {0 0 0 0 0 0 0} {0 0 0 0 0 0 0} 1.0 {0.005 0.0006 -0.0004 0.0001 0 -0.0002 0}]
set ripple_b [synth_waves ripple_b.txt {0 0 0 0 0 0 0} {0 0 0 0 0 0 0} 1.0 {0.005 -0.0004 0.0006 0 0.0001 0 -0.0002}]
check "rejection of a 1 mV spread, highest first" {figures::supply_rejection_db [pixels_of $ripple_a] 1 0.01} 26.0206
check "rejection of a 1 mV spread, lowest first" {figures::supply_rejection_db [pixels_of $ripple_b] 1 0.01} 26.0206
check "the settling pixel is left out" {figures::supply_rejection_db [pixels_of $ripple_a] 0 0.01} 11.3727 1e-4
check_error "supply rejection on a bright pixel" {figures::supply_rejection_db [pixels_of $unity] 1 0.01} "*dark pixels only"
check_error "supply rejection on three pixels" {figures::supply_rejection_db [lrange [pixels_of $ripple_a] 0 3] 1 0.01} "*four or more*"
check_error "supply rejection of no ripple" {figures::supply_rejection_db [pixels_of $ripple_a] 1 0} "*not positive"

# INL against the endpoint line, worst point first and last
set bow_a [synth_waves bow_a.txt {0 0 0.1 0.2 0.3 0.4 0} {0 0 0 0 0 0 0} 1.0 {0 0 0.0001 0 -0.0003 0 0}]
set bow_b [synth_waves bow_b.txt {0 0.4 0.3 0.2 0.1 0 0} {0 0 0 0 0 0 0} 1.0 {0 0 -0.0003 0 0.0001 0 0}]
check "INL with the worst point high" {figures::inl_pct [pixels_of $bow_a] 1} 0.075
check "INL with the worst point low, levels descending" {figures::inl_pct [pixels_of $bow_b] 1} 0.075
check_error "INL of two levels" {figures::inl_pct [lrange [pixels_of $unity] 0 1] 0} "*three or more*"

# power over whole pixels: half the pixel at 1 mA, half at 2 mA
set waves [figures::read_waves $unity {strobe transfer current supply}]
check "mean current over four pixels" {figures::pixel_mean $waves current 1 4} -1.5e-3 1e-6
check "power of 1.5 mA at 1.8 V" {figures::power_mw -1.5e-3 1.8} 2.7
check_error "power with the wrong sign" {figures::power_mw 1.5e-3 1.8} "*does not flow*"
check_error "too few pixels for the power" {figures::pixel_mean $waves current 3 4} "*pixels in the dump"

# start-up: final current after a ramp over the biased current
proc current_dump {name final} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts $handle " time current"
    for {set step 0} {$step <= 100} {incr step} {
        # rises after 30 % of the run, so only the end counts
        set value [expr {$step < 30 ? 0.0 : $final}]
        puts $handle [format " %.6e %.6e" [expr {$step * 1e-7}] $value]
    }
    close $handle
    return [figures::read_waves $path current]
}
check "start-up ratio of a good start" {figures::current_ratio [current_dump ramped.txt -9.5e-6] [current_dump biased.txt -1e-5]} 0.95
check "start-up ratio of a stuck start" {figures::current_ratio [current_dump stuck.txt 0.0] [current_dump biased.txt -1e-5]} 0.0
check_error "start-up with no biased current" {figures::current_ratio [current_dump ramped.txt -9.5e-6] [current_dump stuck.txt 0.0]} "*no current"

# phase margin of T(s) = A / ((1 + s/p1)(1 + s/p2))
proc two_pole {gain p1 p2} {
    set rows {}
    for {set decade 0} {$decade <= 90} {incr decade} {
        set f [expr {10.0 ** (3 + $decade / 10.0)}]
        set a [expr {$f / $p1}]
        set b [expr {$f / $p2}]
        set re [expr {1.0 - $a * $b}]
        set im [expr {$a + $b}]
        set scale [expr {$gain / ($re * $re + $im * $im)}]
        lappend rows [dict create frequency $f real [expr {$scale * $re}] imag [expr {-$scale * $im}]]
    }
    return $rows
}
# A = 1000, p1 = 10 kHz, p2 = 10 MHz: unity at 7.86 MHz, margin 51.8 degrees
check "phase margin of a two-pole loop" {lindex [figures::phase_margin [two_pole 1000 1e4 1e7]] 0} 51.83 0.3
check "unity frequency of a two-pole loop" {expr {[lindex [figures::phase_margin [two_pole 1000 1e4 1e7]] 1] / 1e6}} 7.86 0.1
check "phase margin of a near single-pole loop" {lindex [figures::phase_margin [two_pole 100 1e4 1e9]] 0} 90.5 0.1
check "phase margin of two close poles" {lindex [figures::phase_margin [two_pole 1e5 1e4 1e5]] 0} 0.63 0.1

# three poles, 1000 / ((1 + s/10 kHz)(1 + s/1 MHz)^2): unity near 2 MHz with
# 216.6 degrees of lag, so the margin is negative
proc three_pole {} {
    set rows {}
    for {set step 0} {$step <= 60} {incr step} {
        set f [expr {10.0 ** (3 + $step / 10.0)}]
        set t [list 1000.0 0.0]
        foreach pole {1e4 1e6 1e6} {
            set t [figures::cdiv $t [list 1.0 [expr {$f / $pole}]]]
        }
        lappend rows [dict create frequency $f real [lindex $t 0] imag [lindex $t 1]]
    }
    return $rows
}
check "phase margin past 180 degrees of lag" {lindex [figures::phase_margin [three_pole]] 0} -36.58 0.5
check_error "loop that never crosses unity" {figures::phase_margin [two_pole 0.5 1e4 1e7]} "*never falls*"

# double-injection probe on a known loop, simulated here
set probe_columns {frequency va_re va_im vb_re vb_im ic_re ic_im}
set deck [file join $cases probe_loop.sp]
file delete [file join $scratch probe_loop.txt]
catch {exec sh -c "cd '$scratch' && ngspice -b '$deck' > probe_loop.log 2>&1"}
if {![file exists [file join $scratch probe_loop.txt]]} {
    puts "FAIL probe deck wrote no table"
    incr failed
} else {
    set probe [figures::read_table [file join $scratch probe_loop.txt] $probe_columns]
    set gain_1k [lindex [figures::loop_gain $probe] 0]
    check "probe loop gain at 1 kHz, real" {dict get $gain_1k real} 660.06 0.5
    check "probe loop gain at 1 kHz, imaginary" {dict get $gain_1k imag} -66.05 0.5
    set expected [lindex [figures::phase_margin [two_pole 666.67 1e4 1.5e7]] 0]
    check "probe phase margin against the analytic loop" {lindex [figures::phase_margin [figures::loop_gain $probe]] 0} $expected 0.3
}

# noise arithmetic on a lone reset network, simulated here
set deck [file join $cases noise_rc.sp]
file delete [file join $scratch noise_rc.txt] [file join $scratch noise_pair.txt]
catch {exec sh -c "cd '$scratch' && ngspice -b '$deck' > noise_rc.log 2>&1"}
if {![file exists [file join $scratch noise_pair.txt]]} {
    puts "FAIL noise deck wrote no listing"
    incr failed
} else {
    set single [figures::read_noise [file join $scratch noise_rc.txt]]
    set pair [figures::read_noise [file join $scratch noise_pair.txt]]
    set reset_variance [figures::noise_variance $single {r1}]
    check "55 kOhm and 1 pF give 64.4 uV at 27 C" {figures::input_noise_uv [list $reset_variance 1.0] 1.0} 64.4 0.2
    check "referred by a gain of 0.5" {figures::input_noise_uv [list $reset_variance 1.0] 0.5} 128.7 0.4
    check "weighted by 2" {figures::input_noise_uv [list $reset_variance 2.0] 1.0} 91.0 0.3
    check "devices add up to the total" {expr {[figures::noise_variance $pair {r}] / [dict get $pair onoise_total] ** 2}} 1.0 1e-4
    check "one device of the pair" {expr {1e6 * sqrt([figures::noise_variance $pair {r2}])}} 45.5 0.1
    check "generators are not devices" {dict size [figures::device_noise $pair]} 3
    check "an excluded device is left out" {expr {1e6 * sqrt([figures::noise_variance $pair {r} {r2}])}} 45.5 0.1
    check "excluding every device leaves nothing" {figures::noise_variance $pair {r} {r}} 0.0
}
# leading devices, loudest first, in both orders
set louder_first {onoise_total 5.0 onoise_ra 4.0 onoise_rb 3.0}
set louder_last {onoise_total 5.0 onoise_ra 3.0 onoise_rb 4.0}
check_equal "leaders, louder first" {lmap leader [figures::noise_leaders $louder_first {r} 2] {lindex $leader 0}} {onoise_ra onoise_rb}
check_equal "leaders, louder last" {lmap leader [figures::noise_leaders $louder_last {r} 2] {lindex $leader 0}} {onoise_rb onoise_ra}
check_equal "leaders cut to the count" {llength [figures::noise_leaders $louder_last {r} 1]} 1
check "excess over a base listing" {figures::noise_excess $louder_first {onoise_total 1.0 onoise_ra 3.0} {r}} 16.0
check "excess over another base listing" {figures::noise_excess $louder_first {onoise_total 1.0 onoise_rb 1.0} {r}} 24.0
check "no excess where the base is louder" {figures::noise_excess {onoise_total 1.0 onoise_ra 2.0} $louder_first {r}} 0.0
check_equal "leaders without the excluded" {lmap leader [figures::noise_leaders $louder_last {r} 0 {rb}] {lindex $leader 0}} {onoise_ra}
check_error "gain of zero" {figures::input_noise_uv {1e-9 1.0} 0.0} "*cannot refer*"

# garbled and missing inputs
check_error "missing noise listing" {figures::read_noise [file join $cases no_such_file.txt]} "no noise listing*"
check_error "garbled noise listing" {figures::read_noise [file join $cases noise_garbled.txt]} "*not a number"
check_error "noise listing with no total" {figures::read_noise [file join $cases noise_no_total.txt]} "*no onoise_total"
check_error "missing dump" {figures::read_waves [file join $cases no_such_file.txt] $vectors} "no waveform dump*"
check_error "garbled number" {figures::read_waves [file join $cases waves_garbled.txt] $vectors} "*not a number"
check_error "short line" {figures::read_waves [file join $cases waves_short_line.txt] $vectors} "*fields"
check_error "missing vector" {figures::read_waves [file join $cases waves_no_reference.txt] $vectors} "*no vector reference"
check_error "failed measure in a table" {figures::read_table [file join $cases probe_failed_measure.txt] $probe_columns} "*failed measure"
check_error "table with other columns" {figures::read_table [file join $cases probe_failed_measure.txt] {frequency real imag}} "*columns*"

puts "figures: $passed passed, $failed failed"
exit [expr {$failed > 0}]
