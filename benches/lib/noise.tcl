# Noise estimate from .noise of the switch-phase networks

# The clocked channel is cut into its restore, clamp, integrate and hold
# networks, each held static for .noise from 100 kHz, where the CDS has
# removed the slower noise, to 10 GHz, with its floating nodes kept at
# their restored levels by decks::keepers. Each network's output variance
# is carried to the held sample and the total is referred by the transient
# gain. The bias cell's share of every network (vref, vcm_pre, vcm_sh and
# the bias line) is split out as the reference term.
namespace eval noise {
    variable benches [file dirname [file dirname [file normalize [info script]]]]
    variable lambda 1.0
    variable co_share [expr {1.0 / 11.0}]
    variable clamp_alone 25e-9
    variable channel {.xloops.}
    variable core {.xloops.xcore.}
    variable reference {.xloops.xbias.}
    # blocks across Cs in the sample term: cell, block instance, cell's path
    variable sampler {cds_core buf .xloops.xcore. sample_hold {} .xloops.xsh.}
    variable holder {.xloops.xsh.}
    variable band "dec 20 100k 10g 1"
    variable low_band "dec 20 1 100k 1"
}

# transient gain of the channel and of the preamplifier alone
proc noise::transient_gains {code} {
    lassign [decks::short_stream noise_gain "ALFIS transient gain for the noise estimate" $code {pre v(xdut.xchannel.pre_out)}] path vectors
    return [stream_gains [figures::read_waves $path $vectors]]
}

# channel and preamplifier gains of a short stream with the vector pre
proc noise::stream_gains {waves} {
    set rows [lrange [figures::pixels $waves] 1 end]
    return [list [figures::slope [figures::column $rows video] [figures::column $rows sample]] \
                 [figures::slope [figures::column $rows video] [figures::column $rows pre]]]
}

# Paths of one block's devices inside a cell: the block's instance in a
# schematic netlist, or else every device on the block's own nets, which
# extraction names after the instance (xbuf_ts). An empty block is the
# whole cell.
proc noise::block_paths {netlist cell block path} {
    if {$block eq {}} {
        return [list $path]
    }
    if {![file readable $netlist]} {
        error "no netlist $netlist"
    }
    set handle [open $netlist r]
    set lines [split [read $handle] \n]
    close $handle
    lassign [decks::subckt_span $lines $cell] start end

    # instance of the block
    foreach line [lrange $lines $start+1 $end-1] {
        if {[regexp -nocase "^x${block}\\s" $line]} {
            return [list "${path}x[string tolower $block]."]
        }
    }

    # devices on the block's nets
    set paths {}
    foreach line [lrange $lines $start+1 $end-1] {
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^[a-z]} [lindex $fields 0]]} {
            continue
        }
        set named [lsearch -glob $fields *=*]
        if {$named < 0} {
            set named [llength $fields]
        }
        foreach net [lrange $fields 1 $named-2] {
            if {[string match -nocase "x${block}_*" $net]} {
                lappend paths "$path[string tolower [lindex $fields 0]]."
                break
            }
        }
    }
    if {![llength $paths]} {
        error "no device of block $block in subcircuit $cell of $netlist"
    }
    return $paths
}

# paths of each of the sample term's blocks in a netlist, a list a block
proc noise::sampler_paths {netlist} {
    variable sampler
    set blocks {}
    foreach {cell block path} $sampler {
        lappend blocks [block_paths $netlist $cell $block $path]
    }
    return $blocks
}

# one static network and its .noise listings, one per output
proc noise::network {name code restore clamp integrate hold outputs netlist {band {}}} {
    variable benches
    if {$band eq {}} {
        set band $noise::band
    }
    set lines [list \
        ".param restore_on=$restore clamp_on=$clamp integrate_on=$integrate hold_on=$hold ccd_ac=1 trim_code=$code" \
        [decks::flatten [file join $benches loop.spice]] \
        "xloops vdd 0 ccd_in restore clamp integrate hold trim_3 trim_2 trim_1 trim_0 pre_out pre_out buf_out buf_out out out bias vref alfis_channel_loops" \
        ".control"]
    foreach {label output} $outputs {
        lappend lines "noise $output vccd $band" "print all > noise_$label.txt"
    }
    lappend lines ".endc"
    decks::run [decks::write noise_$name "ALFIS $name network for the noise estimate" [join $lines \n] $netlist]
    set result [dict create]
    foreach {label output} $outputs {
        dict set result $label [figures::read_noise [file join [decks::folder] noise_$label.txt]]
    }
    return $result
}

# Estimate at one trim code, from the transient gains of a short stream
# when given. Returns a dict: gain (transient), terms (each term's
# input-referred rms in uV), input_uv (their total) and filter_uv (the
# share of the integrate term from the core's own devices).
proc noise::estimate {code {gains {}}} {
    if {$gains eq {}} {
        set gains [transient_gains $code]
    }
    return [combine [networks $code] $gains]
}

# .noise listings of every switch-phase network at one trim code, and the
# share of the restore step that the clamp leaves at its release
proc noise::networks {code} {
    variable clamp_alone
    variable low_band
    global env
    set netlist [decks::netlist_with_keepers $decks::keepers]
    set result [dict create sampler [sampler_paths $env(SIGNOFF_NETLIST)]]
    dict set result restore [network restore $code 1 1 0 1 {pre "v(pre_out)"} $netlist]
    dict set result clamp [network clamp $code 0 1 0 1 {cc "v(pre_out, xloops.xcore.x)" co "v(xloops.xcore.y, vref)"} $netlist]
    dict set result integrate [network integrate $code 0 0 1 0 {y "v(xloops.xcore.y)" cs "v(xloops.xsh.top, xloops.xsh.bot)"} $netlist]
    dict set result hold [network hold $code 0 1 0 1 {out "v(out)"} $netlist]

    # The buffer and the S/H come after the clamp, so their noise below
    # 100 kHz is not cancelled; count it down to 1 Hz.
    dict set result track_low [network track_low $code 0 0 1 0 {cs_low "v(xloops.xsh.top, xloops.xsh.bot)"} $netlist $low_band]
    dict set result hold_low [network hold_low $code 0 1 0 1 {out_low "v(out)"} $netlist $low_band]

    # The restore switch's noise frozen on Cf when restore opens moves the
    # preamplifier output, and the clamp alone settles it with the clamp
    # loop's time constant; what is left at the clamp's release stays on X.
    lassign [decks::loop_probe preamp clamp $code] margin unity
    dict set result settled [expr {exp(-$clamp_alone * 2.0 * acos(-1) * $unity)}]
    puts [format "clamp loop %.2f MHz, restore step left at release %.4f" [expr {$unity / 1e6}] [dict get $result settled]]
    return $result
}

# Estimate from the networks of one code at lambda, referred by the
# channel's and the preamplifier's transient gains
proc noise::combine {networks gains} {
    variable lambda
    variable co_share
    variable channel
    variable core
    variable reference
    variable holder
    lassign $gains gain preamp_gain
    puts [format "transient gain %.4f, preamplifier gain %.4f, lambda %.4f" $gain $preamp_gain $lambda]
    foreach name {restore clamp integrate hold track_low hold_low settled sampler} {
        if {![dict exists $networks $name]} {
            error "no $name network in the noise listings"
        }
        set $name [dict get $networks $name]
    }

    # Every block of the sample term must have devices in the listing, or
    # its noise would be left out unseen.
    set blocks $sampler
    set sampler {}
    foreach paths $blocks {
        if {![llength [figures::noise_leaders [dict get $integrate cs] $paths 1]]} {
            error "no device of [lindex $paths 0] in the listing across Cs"
        }
        lappend sampler {*}$paths
    }

    # carry each network's variance to the held sample
    set from_x [expr {$gain / $preamp_gain}]
    set from_y [expr {exp(-$lambda) + $co_share * (1.0 - exp(-$lambda))}]
    set weights [dict create \
        restore   [list [dict get $restore pre] $channel [expr {($from_x * $settled) ** 2}]] \
        clamp     [list [dict get $clamp cc] $channel [expr {$from_x ** 2}]] \
        co_reset  [list [dict get $clamp co] $channel [expr {$from_y ** 2}]] \
        integrate [list [dict get $integrate y] $channel [expr {1.0 - exp(-2.0 * $lambda)}]] \
        sample    [list [dict get $integrate cs] $sampler 1.0] \
        hold      [list [dict get $hold out] $holder 1.0] \
        track_low [list [dict get $track_low cs_low] $sampler 1.0] \
        hold_low  [list [dict get $hold_low out_low] $holder 1.0]]

    # Each term is taken without the bias cell, and the bias cell's share of
    # every network makes the reference term. Across Cs only what the bias
    # cell adds beyond its share at Y counts (vcm_sh and the bias line into
    # the buffer and S/H), because its noise at Y is already in the
    # integrate network.
    set terms [dict create]
    set shared {}
    dict for {term entry} $weights {
        lassign $entry values paths weight
        dict set terms $term [list [figures::noise_variance $values $paths $reference] $weight]
        if {$term eq "sample"} {
            lappend shared [figures::noise_excess $values [dict get $integrate y] $reference] $weight
        } elseif {$term ni {track_low hold_low}} {
            lappend shared [figures::noise_variance $values $reference] $weight
        }
        foreach leader [figures::noise_leaders $values $paths 4] {
            lassign $leader device rms
            regsub {^onoise_total[._]} $device {} device
            regsub {\.msky130_fd_pr__\S+$} $device {} device
            puts [format "  %-10s %-40s %8.2f uV" $term $device [expr {1e6 * $rms * sqrt($weight) / $gain}]]
        }
    }
    dict set terms reference $shared

    # one low-frequency term from the two listings below 100 kHz
    dict set terms flicker [concat [dict get $terms track_low] [dict get $terms hold_low]]
    dict unset terms track_low
    dict unset terms hold_low

    set result [dict create gain $gain terms {}]
    set all {}
    dict for {term pair} $terms {
        dict set result terms $term [figures::input_noise_uv $pair $gain]
        lappend all {*}$pair
    }
    dict set result input_uv [figures::input_noise_uv $all $gain]

    # the filter's own resistor string and tap switches in the integrate term
    set filter [figures::noise_variance [dict get $integrate y] $core $reference]
    dict set result filter_uv [figures::input_noise_uv [list $filter [expr {1.0 - exp(-2.0 * $lambda)}]] $gain]
    return $result
}
