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
        set start [lsearch -regexp $lines "(?i)^\\.subckt\\s+$cell\\s"]
        if {$start < 0} {
            error "no subcircuit $cell in the netlist"
        }
        set end [lsearch -start $start -regexp $lines {(?i)^\.ends}]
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
    set log [file rootname $path].log
    puts "running [file tail $path]"
    set status [catch {exec sh -c "cd '[folder]' && ngspice -b '$path' > '$log' 2>&1"} message]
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
