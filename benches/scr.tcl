#!/usr/bin/env tclsh
# SCR resistance bench

set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require dancap

proc main {} {
    set inputs [::dancap::bench_inputs scr]
    dict with inputs {}
    set temp [::dancap::signoff_env SIGNOFF_TEMP]
    set corner [::dancap::signoff_corner]

    set design [::dancap::design::read [::dancap::design::default]]
    set scr [::dancap::cell tco_scr]
    set sizing [::dancap::sizing tco_scr $design]
    set entry [${scr}::entry $design $corner $temp]
    set results [${scr}::bench "$corner at [format %g $temp] C" $header $netlist $folder $vdd $entry \
        [dict get $sizing period] [dict get $sizing dead_time]]

    # print the figures that the rows judge
    foreach result $results {
        puts "error_pct = [format %.4f [dict get $result error_pct]]"
        puts "[dict get $result tag]_term_pct = [format %.4f [dict get $result term_pct]]"
    }
    puts "gamma_min = [format %.3f [dict get [lindex $results 0] gamma_min]]"
}

if {[catch main message]} {
    puts stderr "scr bench: $message"
    exit 1
}
