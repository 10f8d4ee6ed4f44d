#!/usr/bin/env tclsh
# Integrator offset bench

set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require dancap

proc main {} {
    set inputs [::dancap::bench_inputs int]
    dict with inputs {}
    set temp [format %g [::dancap::signoff_env SIGNOFF_TEMP]]
    # Without mismatch signoff sets no seed, and the run is filed as seed 0
    set seed 0
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set seed $::env(SIGNOFF_SEED)
    }
    set corner [::dancap::signoff_corner]
    set design [::dancap::design::read [::dancap::design::default]]
    set int [::dancap::cell tco_int]
    set sizing [::dancap::sizing tco_int $design]

    set setup [${int}::offset_setup $design $sizing $corner $temp $vdd]
    set started [clock milliseconds]
    set result [${int}::offset_bench $setup $header $netlist $folder]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # Keep the figure for the supply and trim benches
    set offset_mv [format %.5f [expr {1e3 * [dict get $result offset]}]]
    ::dancap::offsets::write tco_int [::dancap::signoff_env SIGNOFF_CORNER] $temp $vdd $seed $offset_mv \
        [dict create gain_ratio [format %.4f [dict get $result gain_ratio]] \
            kick_vfb_na [format %.4f [expr {1e9 * [dict get $result ifb]}]] \
            kick_vref_na [format %.4f [expr {1e9 * [dict get $result iref]}]]]

    # print the figures that the row judges, and the run's own
    puts "offset_mv = $offset_mv"
    puts "gain_ratio = [format %.4f [dict get $result gain_ratio]]"
    puts "drift_uv = [format %.3f [expr {1e6 * ([dict get $result drift_a] + [dict get $result drift_b]) / 2.0}]]"
    puts "kick_vfb_na = [format %.4f [expr {1e9 * [dict get $result ifb]}]]"
    puts "kick_vref_na = [format %.4f [expr {1e9 * [dict get $result iref]}]]"
    ::dancap::say [format "int offset: %s at %s C, %s V, seed %s: %.4f mV (gain %.3f of the model's), %.1f s" \
        $corner $temp $vdd $seed $offset_mv [dict get $result gain_ratio] $seconds]
}

if {[catch main message]} {
    puts stderr "int bench: $message"
    exit 1
}
