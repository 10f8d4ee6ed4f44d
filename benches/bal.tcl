#!/usr/bin/env tclsh
# Balance bench

set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require dancap

proc main {} {
    set inputs [::dancap::bench_inputs bal]
    dict with inputs {}
    set temp [format %g [::dancap::signoff_env SIGNOFF_TEMP]]
    set corner [::dancap::signoff_corner]
    set design [::dancap::design::read [::dancap::design::default]]
    set bal [::dancap::cell tco_bal]
    set results [${bal}::bench $design $corner $temp $header $netlist $folder $vdd]

    # print the figures that the rows judge
    foreach name {static_error_pct buffer_offset_mv gap_worst model_gap_worst} {
        puts "$name = [format %.4f [dict get $results $name]]"
    }
    # print the model's error only where its gap was large enough to judge it
    if {[dict exists $results model_error_ppm]} {
        puts "model_error_ppm = [format %.4f [dict get $results model_error_ppm]]"
    }
    set rref [::dancap::sizing tco_rref $design]
    puts "wander_ppm = [format %.2f [dict get $rref wander_ppm]]"
    puts "wander_strict_ppm = [format %.2f [dict get $rref wander_strict_ppm]]"
}

if {[catch main message]} {
    puts stderr "bal bench: $message"
    exit 1
}
