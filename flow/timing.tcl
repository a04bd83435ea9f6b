# Routed phase generator timing

# Read the libraries of every corner
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}

# Load the final layout, its constraints and its extraction
read_db [file join $::env(RESULTS_DIR) 6_final.odb]
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef [file join $::env(RESULTS_DIR) 6_final.spef]

# Stop on unconstrained endpoints, missing clocks or loops
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
    error "check_setup: $problems"
}

# Stop on a loaded net without parasitics. OpenSTA also lists drivers with
# no load (unused half-adder sums, the clock tree's dummy loads), and those
# are let through.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if {![regexp {Found 0 partially unannotated drivers} $annotation]} {
    error "parasitics: $annotation"
}
foreach line [split $annotation \n] {
    if {[regexp {^\s+(\S+)$} $line -> driver]} {
        # get_nets names an unconnected pin's net NULL
        set net [get_nets -quiet -of_objects [get_pins -quiet $driver]]
        if {$net in {"" NULL}} {
            continue
        }
        set pins [get_pins -quiet -of_objects $net]
        set ports [get_ports -quiet -of_objects $net]
        if {[llength $pins] > 1 || [llength $ports] > 0} {
            error "parasitics: no extraction for the net of $driver"
        }
    }
}

# Report the worst slack of each path group
set report [file join $::env(REPORTS_DIR) phase_timing.rpt]
close [open $report w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set handle [open $report a]
        puts $handle "corner $corner $check"
        close $handle
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $report
    }
}

# Log the worst paths
foreach corner $::env(CORNERS) {
    report_checks -path_delay min_max -scenes $corner -digits 3
}
