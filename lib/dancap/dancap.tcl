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

foreach part {design kit runner tables scr netlist bench} {
    source [file join $::dancap::libdir $part.tcl]
}
unset part

package provide dancap 0.1
