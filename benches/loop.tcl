#!/usr/bin/env tclsh
# Loop gain of one amplifier in each switch phase, by double injection

set here [file dirname [file normalize [info script]]]
source [file join $here lib figures.tcl]
source [file join $here lib decks.tcl]

# Every floating node of a switched-capacitor phase gets a 1 GOhm noiseless
# resistor to the node that restores it (decks::keepers), in a copy of the
# netlist, so the operating point is the restored one. It moves the loop
# gain only below about 1 kHz.

# loop: driver-side port, return-side port, phases as restore clamp integrate hold
set loops {
    preamp      {pre_out pre_fb {restore {1 0 0 1} clamp {0 1 0 1} integrate {0 0 1 0}}}
    buffer      {buf_out buf_fb {tracking {0 0 1 0} idle {0 1 0 1}}}
    sample_hold {out sh_fb {hold {0 1 0 1} tracking {0 0 1 0}}}
}

set loop [lindex $argv 0]
if {![dict exists $loops $loop]} {
    puts stderr "usage: loop.tcl [join [dict keys $loops] |]"
    exit 2
}
lassign [dict get $loops $loop] driver return phases

# close the other loops on their own ports
set ports [dict create pre_out pre_out pre_fb pre_out buf_out buf_out buf_fb buf_out out out sh_fb out]
dict set ports $return $return

if {[catch {
    set netlist [decks::netlist_with_keepers $decks::keepers]
    foreach {phase levels} $phases {
        lassign $levels restore clamp integrate hold
        set name loop_${loop}_$phase
        set body [join [list \
            ".param restore_on=$restore clamp_on=$clamp integrate_on=$integrate hold_on=$hold ccd_ac=0 vinj=1 iinj=0" \
            [decks::flatten [file join $here loop.spice]] \
            "xloops vdd 0 ccd_in restore clamp integrate hold trim_3 trim_2 trim_1 trim_0 [join [lmap port {pre_out pre_fb buf_out buf_fb out sh_fb} {dict get $ports $port}]] bias vref alfis_channel_loops" \
            "vprobe $return $driver dc 0 ac {vinj}" \
            "iprobe 0 $return dc 0 ac {iinj}" \
            ".control" \
            "set width=400" \
            "ac dec 20 1k 10g" \
            "set voltage_run = \$curplot" \
            "let va = v($driver)" \
            "let vb = v($return)" \
            "alterparam vinj=0" \
            "alterparam iinj=1" \
            "reset" \
            "ac dec 20 1k 10g" \
            "let frequency = real(frequency)" \
            "let va_re = real({\$voltage_run}.va)" \
            "let va_im = imag({\$voltage_run}.va)" \
            "let vb_re = real({\$voltage_run}.vb)" \
            "let vb_im = imag({\$voltage_run}.vb)" \
            "let ic_re = real(i(vprobe))" \
            "let ic_im = imag(i(vprobe))" \
            "print frequency va_re va_im vb_re vb_im ic_re ic_im > $name.txt" \
            ".endc"] \n]
        decks::run [decks::write $name "ALFIS $loop loop gain, $phase phase" $body $netlist]
        set rows [figures::read_table [file join [decks::folder] $name.txt] {frequency va_re va_im vb_re vb_im ic_re ic_im}]
        lassign [figures::phase_margin [figures::loop_gain $rows]] margin unity
        puts "phase $phase"
        puts [format "pm_deg = %.2f" $margin]
        puts [format "unity_mhz = %.2f" [expr {$unity / 1e6}]]
    }
} message]} {
    puts stderr "loop: $message"
    exit 1
}
