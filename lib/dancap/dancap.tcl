# dancap package

namespace eval ::dancap {
    variable libdir [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $libdir]]
}

# Set the build folder, by default build/ in the project
proc ::dancap::build {args} {
    variable root
    if {[info exists ::env(DANCAP_BUILD)]} {
        return [file join $::env(DANCAP_BUILD) {*}$args]
    }
    return [file join $root build {*}$args]
}

# Print one progress line
proc ::dancap::say {args} {
    puts stdout [join $args]
    flush stdout
}

# Read a whole file
proc ::dancap::slurp {path} {
    if {![file readable $path]} {
        error "can't read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read the SCR sizing that 'dancap_sizer size' wrote
proc ::dancap::sizing {} {
    set path [build sizing tco_scr.tcl]
    if {![file readable $path]} {
        error "no sizing at $path: run 'make size' first"
    }
    set sizing [slurp $path]
    if {![string is list $sizing] || [llength $sizing] % 2 || ![dict exists $sizing cr]} {
        error "sizing $path is garbled"
    }
    return $sizing
}

# Read the top-plate wiring that 'dancap_sizer layout' extracted
proc ::dancap::wiring {} {
    set path [build layout tco_scr_wiring.tcl]
    if {![file readable $path]} {
        error "no layout wiring at $path: run 'make layout' first"
    }
    set wiring [slurp $path]
    if {![string is list $wiring] || [llength $wiring] % 2 || ![dict exists $wiring top_plate]} {
        error "layout wiring $path is garbled"
    }
    return [dict get $wiring top_plate]
}

foreach part {design kit runner tables scr netlist bench} {
    source [file join $::dancap::libdir $part.tcl]
}
unset part

package provide dancap 0.1
