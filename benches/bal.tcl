#!/usr/bin/env tclsh
# Balance bench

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
    set folder [file join [need SIGNOFF_DIR] bal]
    set temp [format %g [need SIGNOFF_TEMP]]
    set passives [string map {typ nom} [list [need SIGNOFF_RES] [need SIGNOFF_CAP]]]
    set corner [::dancap::kit::corner_of [need SIGNOFF_PROCESS] {*}$passives]
    set design [::dancap::design::read [::dancap::design::default]]
    if {abs([need SIGNOFF_VDD] - [dict get $design vdd]) > 1e-9} {
        error "the bench runs at the design's supply, not [need SIGNOFF_VDD] V"
    }
    set bal [::dancap::cell tco_bal]
    set results [${bal}::bench $design $corner $temp $header $netlist $folder]

    # print the figures that the rows judge
    foreach name {static_error_pct model_error_ppm buffer_offset_mv gap_nominal gap_worst model_gap_worst} {
        puts "$name = [format %.4f [dict get $results $name]]"
    }
    set rref [::dancap::sizing tco_rref $design]
    puts "wander_ppm = [format %.2f [dict get $rref wander_ppm]]"
    puts "wander_strict_ppm = [format %.2f [dict get $rref wander_strict_ppm]]"
}

if {[catch main message]} {
    puts stderr "bal bench: $message"
    exit 1
}
