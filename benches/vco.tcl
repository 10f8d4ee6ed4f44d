#!/usr/bin/env tclsh
# VCO floor bench

set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require dancap

proc main {} {
    set inputs [::dancap::bench_inputs vco]
    dict with inputs {}
    set design [::dancap::design::read [::dancap::design::default]]
    set vco [::dancap::cell tco_vco]

    # Sweep every temperature at this corner, V_C on both rails
    set temps [::dancap::design::temps $design]
    lassign [${vco}::floor_bench vco-floor "$header\n$netlist" $vdd $temps $folder] least where table

    # Print the least frequency on each rail and over both
    foreach rail {0 1} name {floor_low_mhz floor_high_mhz} {
        set values [lmap temp [dict keys $table] {lindex [dict get $table $temp] $rail 1}]
        puts "$name = [format %.4f [expr {[tcl::mathfunc::min {*}$values] / 1e6}]]"
    }
    puts "floor_mhz = [format %.4f [expr {$least / 1e6}]]"

    # Print the range in units of F_OUT, the highest floor and the lowest top
    set f_out [dict get $design f_out]
    set lows [lmap temp [dict keys $table] {lindex [dict get $table $temp] 0 1}]
    set highs [lmap temp [dict keys $table] {lindex [dict get $table $temp] 1 1}]
    puts "range_low = [format %.4f [expr {[tcl::mathfunc::max {*}$lows] / $f_out}]]"
    puts "range_high = [format %.4f [expr {[tcl::mathfunc::min {*}$highs] / $f_out}]]"
    ::dancap::say "vco floor: least [format %.3f [expr {$least / 1e6}]] MHz at $where"
}

if {[catch main message]} {
    puts stderr "vco bench: $message"
    exit 1
}
