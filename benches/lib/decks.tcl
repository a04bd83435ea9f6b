# Deck assembly for command benches

namespace eval decks {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # floating nodes of the static phases and the nodes that restore them:
    # cell, node, restoring node
    variable keepers {
        preamp sum fb
        cds_core x vref
        cds_core y vref
        sample_hold top fb
    }
    # loop: driver-side port, return-side port, and each switch phase with
    # its levels of restore, clamp, integrate and hold
    variable loops {
        preamp      {pre_out pre_fb {restore {1 0 0 1} restore_clamp {1 1 0 1} clamp {0 1 0 1} integrate {0 0 1 0}}}
        buffer      {buf_out buf_fb {tracking {0 0 1 0} idle {0 1 0 1}}}
        sample_hold {out sh_fb {hold {0 1 0 1} tracking {0 0 1 0}}}
    }
    # lines that short streams add to the configuration's options
    variable stream_options {}
    # loops inside a cell: cell, device and pin where the loop is opened,
    # the cell's path in the deck, and the switch phases
    variable inner_loops {
        n_booster     {preamp xm4a 2 xloops.xpre {restore {1 0 0 1} integrate {0 0 1 0}}}
        p_booster     {preamp xm6a 2 xloops.xpre {restore {1 0 0 1} integrate {0 0 1 0}}}
        vref_follower {bias xmf2 2 xloops.xbias {clamp {0 1 0 1} integrate {0 0 1 0}}}
        sh_reference  {sample_hold xmrp2 2 xloops.xsh {tracking {0 0 1 0} hold {0 1 0 1}}}
    }
}

# read a project file with its $ROOT includes inlined
proc decks::flatten {path} {
    variable root
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split [string map [list {$ROOT} $root] $text] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> included] && [string match $root/* $included]} {
            lappend lines "* from [string range $included [string length $root/] end]"
            lappend lines [flatten $included]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# the run folder that signoff gave, or the current one
proc decks::folder {} {
    global env
    if {[info exists env(SIGNOFF_DIR)]} {
        return $env(SIGNOFF_DIR)
    }
    return [pwd]
}

# text of a short pixel stream around the channel (dark, full scale, half
# scale, dark) and the vectors it writes; extra holds more vector names and
# expressions to write, and a supply given replaces the corner's
proc decks::short_stream_text {name code {extra {}} {temperature {}} {t0_code 2} {supply {}}} {
    variable root
    variable stream_options
    set vectors {out strobe transfer video reset reference}
    set lines {}
    if {$temperature ne {}} {
        lappend lines ".temp $temperature"
    }
    if {$supply ne {}} {
        if {![string is double -strict $supply] || $supply <= 0} {
            error "supply $supply is not a voltage"
        }
        lappend lines ".param vdd=$supply"
    }
    lappend lines {*}$stream_options
    lappend lines ".param trim_code=$code t0_code=$t0_code" \
        [flatten [file join $root benches harness.spice]] \
        "vvideo video_level 0 pwl(0 0 218n 0 219n 0 618n 0 619n 0.4 818n 0.4 819n 0.2 1018n 0.2 1019n 0)" \
        "vreset reset_level 0 dc 0" \
        ".control" \
        "tran 0.1n 1340n 0 0.5n" \
        "let strobe = v(adc_strobe)" \
        "let transfer = v(transfer)" \
        "let video = v(video_level)" \
        "let reset = v(reset_level)" \
        "let reference = v(xdut.xchannel.vref)"
    foreach {vector expression} $extra {
        lappend lines "let $vector = $expression"
        lappend vectors $vector
    }
    lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata $name.txt [join $vectors]" ".endc"
    return [list [join $lines \n] $vectors]
}

# deck body at a trim code: the deck without its title and .end, its
# includes inlined, and the one trim_code on its .param line set
proc decks::body_at_code {path code} {
    set lines [split [string trimright [decks::flatten $path]] \n]
    if {![regexp -nocase {^\s*\.end\s*$} [lindex $lines end]]} {
        error "[file tail $path] does not end with .end"
    }
    set lines [lrange $lines 1 end-1]
    set found 0
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            incr found [regsub -all {\mtrim_code=\d+\M} $line "trim_code=$code" line]
            lset lines $index $line
        }
        incr index
    }
    if {$found != 1} {
        error "[file tail $path] sets trim_code $found times, not once"
    }
    return [join $lines \n]
}

# run a short pixel stream and return its waves file and vectors
proc decks::short_stream {name title code {extra {}} {temperature {}} {t0_code 2} {supply {}}} {
    lassign [short_stream_text $name $code $extra $temperature $t0_code $supply] text vectors
    run [write $name $title $text]
    return [list [file join [folder] $name.txt] $vectors]
}

# first and last line of a subcircuit in a netlist's lines
proc decks::subckt_span {lines cell} {
    set start [lsearch -regexp $lines "(?i)^\\.subckt\\s+$cell\\s"]
    if {$start < 0} {
        error "no subcircuit $cell in the netlist"
    }
    set end [lsearch -start $start -regexp $lines {(?i)^\.ends}]
    if {$end < 0} {
        error "subcircuit $cell has no .ends"
    }
    return [list $start $end]
}

# the cells netlist with 1 GOhm noiseless resistors added inside its
# subcircuits, each from a floating node to the node that sets its level
proc decks::netlist_with_keepers {keepers} {
    global env
    if {![info exists env(SIGNOFF_NETLIST)] || ![file readable $env(SIGNOFF_NETLIST)]} {
        error "SIGNOFF_NETLIST does not name a readable file"
    }
    set handle [open $env(SIGNOFF_NETLIST) r]
    set lines [split [read $handle] \n]
    close $handle
    foreach {cell node level} $keepers {
        lassign [subckt_span $lines $cell] start end
        set body [join [lrange $lines $start $end] \n]
        foreach name [list $node $level] {
            if {![regexp "\\s${name}(\\s|\$)" $body]} {
                error "no net $name in subcircuit $cell"
            }
        }
        set lines [linsert $lines $end "rkeep_$node $node $level 1g noisy=0"]
    }
    set path [file join [folder] cells_keepers.spice]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# The cells netlist with keepers, and one loop inside a cell opened at a
# device pin (its position after the name, 2 for a MOS gate): the pin moves
# to a new net loop_return, and a probe source from the pin's net to it and
# a current injection into it are added inside the cell. Returns the path,
# the pin's net and the new net, both as seen from the deck.
proc decks::netlist_with_break {keepers cell device pin prefix} {
    set path [netlist_with_keepers $keepers]
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    lassign [subckt_span $lines $cell] start end
    set index [lsearch -start $start -regexp $lines "(?i)^x?${device}\\s"]
    if {$index < 0 || $index > $end} {
        error "no device $device in subcircuit $cell"
    }
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    set named [lsearch -glob $fields *=*]
    if {$named < 0} {
        set named [llength $fields]
    }
    if {$pin < 1 || $pin >= $named - 1} {
        error "device $device has no pin $pin"
    }
    set net [lindex $fields $pin]
    lset fields $pin loop_return
    lset lines $index [join $fields " "]
    set lines [linsert $lines $end \
        "vloop_probe loop_return $net dc 0 ac {vinj}" \
        "iloop_probe 0 loop_return dc 0 ac {iinj}"]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return [list $path $prefix.$net $prefix.loop_return]
}

# write a deck: title, corner header, cells, then the body
proc decks::write {name title body {netlist {}}} {
    global env
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($variable)] || ![file readable $env($variable)]} {
            error "$variable does not name a readable file"
        }
    }
    if {$netlist eq {}} {
        set netlist $env(SIGNOFF_NETLIST)
    }
    set path [file join [folder] $name.sp]
    set handle [open $path w]
    puts $handle $title
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $netlist"
    puts $handle $body
    puts $handle ".end"
    close $handle
    return $path
}

# run one deck in batch mode; any error fails the bench
proc decks::run {path} {
    return [finish $path [start $path]]
}

# start ngspice on a deck in the background, returning its pipe
proc decks::start {path} {
    set log [file rootname $path].log
    puts "running [file tail $path]"
    return [open "|sh -c {cd '[folder]' && ngspice -b '$path' > '$log' 2>&1}" r]
}

# wait for a deck started in the background and check its log
proc decks::finish {path pipe} {
    set log [file rootname $path].log
    set status [catch {close $pipe} message]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} {
        error "ngspice failed on [file tail $path]: $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\b|simulation interrupted|no simulations run|timestep too small} $line]} {
            error "[file tail $path]: $line"
        }
    }
    return $text
}

# Loop gain of one amplifier in one switch phase, by double injection,
# with the other loops closed on their own ports. Every floating node of a
# switched-capacitor phase gets a 1 GOhm noiseless resistor to the node that
# restores it (netlist_with_keepers), so the operating point is the restored
# one; it moves the loop gain only below about 1 kHz. A loop inside a cell
# is opened at a device pin (netlist_with_break). Returns the phase margin
# in degrees and the unity-gain frequency in Hz, at the mid trim code
# unless another is given.
proc decks::loop_probe {loop phase {code 8}} {
    variable loops
    variable inner_loops
    variable keepers
    variable root
    set ports [dict create pre_out pre_out pre_fb pre_out buf_out buf_out buf_fb buf_out out out sh_fb out]
    if {[dict exists $loops $loop]} {
        lassign [dict get $loops $loop] driver return phases
        dict set ports $return $return
        set netlist [netlist_with_keepers $keepers]
        set probe [list "vprobe $return $driver dc 0 ac {vinj}" "iprobe 0 $return dc 0 ac {iinj}"]
        set current i(vprobe)
    } else {
        lassign [dict get $inner_loops $loop] cell device pin prefix phases
        lassign [netlist_with_break $keepers $cell $device $pin $prefix] netlist driver return
        set probe {}
        set current i(v.$prefix.vloop_probe)
    }
    lassign [dict get $phases $phase] restore clamp integrate hold
    set name loop_${loop}_$phase
    set body [join [list \
        ".param restore_on=$restore clamp_on=$clamp integrate_on=$integrate hold_on=$hold ccd_ac=0 vinj=1 iinj=0 trim_code=$code" \
        [flatten [file join $root benches loop.spice]] \
        "xloops vdd 0 ccd_in restore clamp integrate hold trim_3 trim_2 trim_1 trim_0 [join [lmap port {pre_out pre_fb buf_out buf_fb out sh_fb} {dict get $ports $port}]] bias vref alfis_channel_loops" \
        {*}$probe \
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
        "let ic_re = real($current)" \
        "let ic_im = imag($current)" \
        "print frequency va_re va_im vb_re vb_im ic_re ic_im > $name.txt" \
        ".endc"] \n]
    run [write $name "ALFIS $loop loop gain, $phase phase" $body $netlist]
    set rows [figures::read_table [file join [folder] $name.txt] {frequency va_re va_im vb_re vb_im ic_re ic_im}]
    return [figures::phase_margin [figures::loop_gain $rows]]
}
