#!/usr/bin/env tclsh
# Bench figures

source [file join [file dirname [info script]] lib figures.tcl]

proc usage {} {
    puts stderr "usage: figures.tcl channel|crosstalk|reset_step|inl FILE ?FIRST?"
    puts stderr "       figures.tcl power FILE FIRST"
    puts stderr "       figures.tcl loop FILE ?FILE ...?"
    puts stderr "       figures.tcl startup RAMPED BIASED"
    puts stderr "       figures.tcl supply FILE FIRST RIPPLE_V"
    exit 2
}

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

lassign $argv kind name first
if {$kind eq "" || $name eq ""} {
    usage
}
if {$first eq ""} {
    set first 0
}
set path $name
if {[info exists env(SIGNOFF_DIR)] && [file pathtype $name] eq "relative"} {
    set path [file join $env(SIGNOFF_DIR) $name]
}
set pixel_vectors {out strobe transfer video reset reference}
set probe_columns {frequency va_re va_im vb_re vb_im ic_re ic_im}

if {[catch {
    switch -- $kind {
        channel {
            set rows [figures::pixels [figures::read_waves $path $pixel_vectors]]
            set index 0
            foreach row $rows {
                puts [format "pixel %2d: video %.4f V, held sample %.4f V" \
                    [incr index] [dict get $row video] [dict get $row sample]]
            }
            report gain [figures::gain $rows $first]
            report offset_mv [figures::offset_mv $rows $first]
        }
        crosstalk {
            set rows [figures::pixels [figures::read_waves $path $pixel_vectors]]
            report crosstalk_pct [figures::crosstalk_pct $rows $first]
        }
        reset_step {
            set rows [figures::pixels [figures::read_waves $path $pixel_vectors]]
            foreach value [figures::rejection_db $rows $first] {
                report rejection_db $value
            }
        }
        supply {
            set ripple [lindex $argv 3]
            if {![string is double -strict $ripple]} {
                usage
            }
            set rows [figures::pixels [figures::read_waves $path $pixel_vectors]]
            set samples [figures::column $rows sample $first]
            set spread [expr {[tcl::mathfunc::max {*}$samples] - [tcl::mathfunc::min {*}$samples]}]
            report spread_mv [expr {1000.0 * $spread}]
            report rejection_db [figures::supply_rejection_db $rows $first $ripple]
        }
        inl {
            set rows [figures::pixels [figures::read_waves $path $pixel_vectors]]
            report inl_pct [figures::inl_pct $rows $first]
            report gain [figures::gain $rows $first]
        }
        power {
            # mean over four whole pixels after the settling ones
            set waves [figures::read_waves $path {strobe transfer current supply}]
            set current [figures::pixel_mean $waves current $first 4]
            set supply [figures::pixel_mean $waves supply $first 4]
            report power_mw [figures::power_mw $current $supply]
        }
        loop {
            # one probe table per switch phase
            foreach name [lrange $argv 1 end] {
                set path $name
                if {[info exists env(SIGNOFF_DIR)] && [file pathtype $name] eq "relative"} {
                    set path [file join $env(SIGNOFF_DIR) $name]
                }
                set rows [figures::read_table $path $probe_columns]
                lassign [figures::phase_margin [figures::loop_gain $rows]] margin unity
                puts "phase [file rootname [file tail $name]]"
                report pm_deg $margin
                report unity_mhz [expr {$unity / 1e6}]
            }
        }
        startup {
            set biased [file join [file dirname $path] $first]
            set ratio [figures::current_ratio [figures::read_waves $path current] [figures::read_waves $biased current]]
            report current_ratio $ratio
        }
        default {
            usage
        }
    }
} message]} {
    puts stderr "figures.tcl $kind: $message"
    exit 1
}
