#!/usr/bin/env tclsh
# SCR resistance bench

set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require dancap

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench from signoff"
    }
    return $::env($name)
}

proc main {} {
    set header [::dancap::slurp [need SIGNOFF_HEADER]]
    set netlist [::dancap::slurp [need SIGNOFF_NETLIST]]
    set folder [file join [need SIGNOFF_DIR] scr]
    set vdd [need SIGNOFF_VDD]
    set temp [need SIGNOFF_TEMP]
    set passives [string map {typ nom} [list [need SIGNOFF_RES] [need SIGNOFF_CAP]]]
    set corner [::dancap::kit::corner_of [need SIGNOFF_PROCESS] {*}$passives]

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
